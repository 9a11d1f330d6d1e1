* drystep-vga startup: supply ramp, from the lower and from the upper rail
*----------------------------------------------------------------------
* startup.sp  Settling after power-up, loop states and gain after it
*----------------------------------------------------------------------
* Both runs ramp VCC, IREF, the gain word and the input from 0 in 100 ns.
* In run 1 (high=1) bench switches also hold VTOP and VGON at VCC until
* 101 ns, so both loops must come down from the upper rail. Each run
* ends with a 200 MHz tone, 10 mV peak in from 1.1 us, whose gain is
* compared with a small-signal run at the operating point.
.include ../spice/vga.spice
.param vicm=1.55 code=7 high=0 up=0
* up=1 starts every ramp at its end value, for the operating point that gives the targets

*---- supplies, reference and input follow the ramp ----------------------
vcc    VCC    0  pwl(0 {up * vdd} 100n {vdd})
vcceq  VCCEQ  0  pwl(0 {up * vdd} 100n {vdd})
iref   VCC    IREF  pwl(0 {up * 100u} 100n 100u)
vtone  TONE   0  dc 0 ac 1 sin(0 10m 200meg 1100n)
bsp    SP     0  v = {vicm} * min(time / 100n + {up}, 1) + v(TONE) / 2
bsn    SN     0  v = {vicm} * min(time / 100n + {up}, 1) - v(TONE) / 2
rsp    SP     INP   50
rsn    SN     INN   50

*---- gain word, code 7, rising with the supply through 1 kohm -----------
vg0    GD0  0  pwl(0 {up * vdd} 100n {vdd})
rg0    GD0  G0  1k
rg1    GD0  G1  1k
rg2    GD0  G2  1k
rg3    GD0  G3  1k
rg4    GD0  G4  1k
rg5    GD0  G5  1k
rg6    GD0  G6  1k

*---- amplifier and load -------------------------------------------------
xdut   VCC 0 INP INN OUTP OUTN G0 G1 G2 G3 G4 G5 G6 IREF  vga
xeq    VCCEQ 0 OUTP OUTN IBEQ                              eq_in
ieq    IBEQ  0  pwl(0 {up * 100u} 100n 100u)

*---- upper-rail start: bench switches on VTOP and VGON ------------------
vhold  HOLD  0  pwl(0 {high} 101n {high} 102n 0)
shtop  VCC   xdut.vtop  HOLD 0  holdswitch
shgon  VCC   xdut.vgon  HOLD 0  holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set wr_singlescale
set wr_vecnames

* intended state: the operating point with the supply up
alterparam high=0
alterparam up=1
reset
op
let vgon_target = v(xdut.vgon)
let vcm_target = (v(outp) + v(outn)) / 2
echo "vgon_target_v = $&vgon_target"
echo "vcm_target_v = $&vcm_target"
ac lin 3 190meg 210meg
let tone_gain = db(mag(v(outp) - v(outn)))
let gain_target = tone_gain[1]
echo "gain_target_db = $&gain_target"

alterparam up=0
foreach run 0 1
  alterparam high=$run
  reset
  tran 200p 1.2u
  let vcm = (v(outp) + v(outn)) / 2
  let vdiff = v(outp) - v(outn)
  let vgon = v(xdut.vgon)
  let vtop = v(xdut.vtop)
  wrdata startup_run{$run}.txt vcm vdiff vgon vtop
end
.endc
.end
