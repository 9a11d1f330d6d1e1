*----------------------------------------------------------------------
* vga.spice  drystep-vga top level with estimated wire loads
*----------------------------------------------------------------------

*---- wire loads --------------------------------------------------------
* Estimates for the floorplan of one lane: the core in the middle, the
* buffer beside it, the bias and common-mode cells on the supply side.
* They cover only the wiring between the cells, so they stay when the
* drawn core brings its own wiring from its extraction.
.subckt vga_wires INP INN CP CN OUTP OUTN VTOP VGON VEE
* pad side to pair bases, 120 um of Metal3 at 0.1 fF/um
Cinp   INP   VEE  12f
Cinn   INN   VEE  12f
* pair collectors to follower bases and sense resistors, 60 um
Ccp    CP    VEE  8f
Ccn    CN    VEE  8f
* follower emitters to the equalizer input, 150 um
Coutp  OUTP  VEE  18f
Coutn  OUTN  VEE  18f
* VTOP strap over core and buffer, 200 um of wide Metal4
Cvtop  VTOP  VEE  40f
* gate rail from vga_bias to the seven drivers, 250 um
Cvgon  VGON  VEE  25f
.ends vga_wires

*---- amplifier ---------------------------------------------------------
.subckt vga VCC VEE INP INN OUTP OUTN G0 G1 G2 G3 G4 G5 G6 IREF
xbias  VCC VEE IREF INP INN NB_CORE NB_BUF NB_OTA VGON VGON          vga_bias
xcore  VCC VEE INP INN CP CN VTOP NB_CORE VGON G0 G1 G2 G3 G4 G5 G6 GT1 GT2 GT1 GT2  vga_core
xcm    VCC VEE INP INN CP CN NB_OTA VTOP                             vga_cmota
xbuf   VCC VEE CP CN OUTP OUTN VTOP NB_BUF                           vga_buf
xwires INP INN CP CN OUTP OUTN VTOP VGON VEE                         vga_wires
.ends vga
