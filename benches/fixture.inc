*----------------------------------------------------------------------
* fixture.inc  Sources, amplifier and equalizer load of every bench
*----------------------------------------------------------------------
.include sources.inc

*---- amplifier and its load ---------------------------------------------
xdut   VCC 0 INP INN OUTP OUTN G0 G1 G2 G3 G4 G5 G6 IREF  vga
xeq    VCCEQ 0 OUTP OUTN IBEQ                              eq_in
ieq    IBEQ  0  100u
