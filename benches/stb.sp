* drystep-vga stb: common-mode, VGON replica and converter loops, Tian probes
*----------------------------------------------------------------------
* stb.sp  Loop gain and phase margin of the three feedback loops
*----------------------------------------------------------------------
* The cells are joined exactly as in spice/vga.spice, except that each
* loop passes through a Tian probe: VTOP between vga_cmota and its loads,
* the gate rail between the VGON driver and the replica switch gate, and
* the correction's converter loop between the tail-gate drivers and the
* replica tail gates of both sides at once. The converter loop is run
* twice, with differential and with common-mode injection, because the
* two sides share the replica ladder and a one-sided break measures
* neither mode.
* tests/test_generated.py checks that the wiring stays equal to vga.spice.
.include ../spice/vga.spice
.param vicm=1.55 code=0

*---- supplies, reference, source impedance, gain word ------------------
.include sources.inc
vsp    SP     0  dc {vicm}
vsn    SN     0  dc {vicm}

*---- amplifier, as in vga.spice but for the probes ----------------------
xbias  VCC 0 IREF INP INN NB_CORE NB_BUF NB_OTA VGON VGSENSE            vga_bias
xcore  VCC 0 INP INN CP CN VTOP NB_CORE VGON G0 G1 G2 G3 G4 G5 G6 GT1 GT2 GR1 GR2  vga_core
xcm    VCC 0 INP INN CP CN NB_OTA VTOPDRIVE                             vga_cmota
xbuf   VCC 0 CP CN OUTP OUTN VTOP NB_BUF                                vga_buf
xwires INP INN CP CN OUTP OUTN VTOP VGON 0                              vga_wires

*---- Tian probes: source from driver to load, current into the load side
vcmloop   VTOP     VTOPDRIVE  dc 0 ac 0
icmloop   0        VTOP       dc 0 ac 0
vrploop   VGSENSE  VGON       dc 0 ac 0
irploop   0        VGSENSE    dc 0 ac 0
vcvloop1  GR1      GT1        dc 0 ac 0
icvloop1  0        GR1        dc 0 ac 0
vcvloop2  GR2      GT2        dc 0 ac 0
icvloop2  0        GR2        dc 0 ac 0

*---- load ----------------------------------------------------------------
xeq    VCCEQ 0 OUTP OUTN IBEQ  eq_in
ieq    IBEQ  0  100u

.control
foreach c 0 7
  alterparam code=$c
  reset

  * common-mode loop
  alter vcmloop acmag=1
  alter icmloop acmag=0
  ac dec 40 1e4 1e11
  let vdrive = v(vtopdrive)
  let vload = v(vtop)
  set voltage_run = $curplot
  alter vcmloop acmag=0
  alter icmloop acmag=1
  ac dec 40 1e4 1e11
  let idrive = i(vcmloop)
  let tv = -{$voltage_run}.vdrive / {$voltage_run}.vload
  let ti = idrive / (1 - idrive)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopmag = mag(loop)
  let loopphase = cph(loop) * 180 / pi
  meas ac cm_ugf when loopmag=1 fall=1
  meas ac cm_phase find loopphase at=cm_ugf
  meas ac cm_dc find loopmag at=1e4
  let pm = 180 + cm_phase
  let dcdb = db(cm_dc)
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&cm_ugf"
  echo "cm_loop_gain_db = $&dcdb"

  * replica loop of the switch gate rail
  alter icmloop acmag=0
  alter vrploop acmag=1
  alter irploop acmag=0
  ac dec 40 1e3 1e11
  let vdrive = v(vgon)
  let vload = v(vgsense)
  set voltage_run = $curplot
  alter vrploop acmag=0
  alter irploop acmag=1
  ac dec 40 1e3 1e11
  let idrive = i(vrploop)
  let tv = -{$voltage_run}.vdrive / {$voltage_run}.vload
  let ti = idrive / (1 - idrive)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopmag = mag(loop)
  let loopphase = cph(loop) * 180 / pi
  meas ac rp_ugf when loopmag=1 fall=1
  meas ac rp_phase find loopphase at=rp_ugf
  let rpm = 180 + rp_phase
  echo "replica_pm_deg = $&rpm"
  echo "replica_ugf_hz = $&rp_ugf"
  alter irploop acmag=0

  * converter loop of the correction, both sides broken; side 2 driven at -1 for the
  * differential mode and at +1 for the common mode
  set worst_pm = 360
  foreach sign -1 1
    if $sign < 0
      set mode = dm
      set side2 = 180
    else
      set mode = cm
      set side2 = 0
    end
    alter vcvloop1 acmag=1
    alter vcvloop2 acmag=1
    alter vcvloop2 acphase=$side2
    ac dec 40 1e5 2e11
    let vdrive = v(gt1) + v(gt2) * $sign
    let vload = v(gr1) + v(gr2) * $sign
    set voltage_run = $curplot
    alter vcvloop1 acmag=0
    alter vcvloop2 acmag=0
    alter icvloop1 acmag=1
    alter icvloop2 acmag=1
    alter icvloop2 acphase=$side2
    ac dec 40 1e5 2e11
    let idrive = (i(vcvloop1) + i(vcvloop2) * $sign) / 2
    let tv = -{$voltage_run}.vdrive / {$voltage_run}.vload
    let ti = idrive / (1 - idrive)
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loopmag = mag(loop)
    let loopphase = cph(loop) * 180 / pi
    meas ac cv_ugf when loopmag=1 fall=1
    meas ac cv_phase find loopphase at=cv_ugf
    meas ac cv_dc find loopmag at=1e5
    * the continuous phase can come round a notch a turn high; the margin takes it in (-360, 0]
    let wrapped = cv_phase
    while wrapped > 0
      let wrapped = wrapped - 360
    end
    while wrapped <= -360
      let wrapped = wrapped + 360
    end
    let cvpm = 180 + wrapped
    let cvdb = db(cv_dc)
    let cvshare = cv_dc / (1 + cv_dc)
    echo "converter_{$mode}_pm_deg = $&cvpm"
    echo "converter_{$mode}_ugf_hz = $&cv_ugf"
    echo "converter_{$mode}_loop_gain_db = $&cvdb"
    echo "converter_{$mode}_fraction = $&cvshare"
    alter icvloop1 acmag=0
    alter icvloop2 acmag=0
    alter icvloop2 acphase=0
    alter vcvloop2 acphase=0
    set this_pm = $&cvpm
    if $this_pm < $worst_pm
      set worst_pm = $this_pm
    end
  end
  echo "converter_pm_deg = $worst_pm"
end
.endc
.end
