* drystep-vga op: collector-emitter voltage of every npn13G2, tail margin
*----------------------------------------------------------------------
* op.sp  Quiescent point at every code, full-scale steps at codes 0 and 7
*----------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.inc
.include ../build/probes/op_probes.inc
.save v(outp) v(outn)
.param vicm=1.55 code=0 swing=0
* 800 mVppd at the output: the input peak is 0.4 V over the nominal gain
.param amplitude={swing * 0.4 / pwr(10, code / 10)}

* full-scale steps with 25 ps edges, so that ringing adds to the peaks
vstep  STEP  0  pwl(0 -1 0.5n -1 0.525n 1 2.5n 1 2.525n -1 4.5n -1 4.525n 1 6n 1)
bsp    SP    0  v = {vicm} + {amplitude} / 2 * v(STEP)
bsn    SN    0  v = {vicm} - {amplitude} / 2 * v(STEP)

.control
set filetype=ascii
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  alterparam swing=0
  reset
  op
  write op_code{$c}.raw
end
foreach c 0 7
  alterparam code=$c
  alterparam swing=1
  reset
  tran 5p 6n
  write tran_code{$c}.raw
  let vdiff = v(outp) - v(outn)
  meas tran low$c find vdiff at=0.45n
  meas tran high$c max vdiff from=0.5n to=2.5n
  meas tran settled$c find vdiff at=2.45n
  let overshoot = 100 * (high$c - settled$c) / (settled$c - low$c)
  echo "overshoot_pct_$c = $&overshoot"
end
.endc
.end
