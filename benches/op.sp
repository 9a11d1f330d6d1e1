* drystep-vga op: collector-emitter voltage of every npn13G2, tail margin
*----------------------------------------------------------------------
* op.sp  Quiescent point at every code, full swing at codes 0 and 7
*----------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.inc
.include op_probes.inc
.save v(outp) v(outn)
.param vicm=1.55 code=0 swing=0
* 800 mVppd at the output: the input peak is 0.4 V over the nominal gain
.param amplitude={swing * 0.4 / pwr(10, code / 10)}

vsine  SINE  0  dc 0 sin(0 1 500meg)
bsp    SP    0  v = {vicm} + {amplitude} / 2 * v(SINE)
bsn    SN    0  v = {vicm} - {amplitude} / 2 * v(SINE)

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
end
.endc
.end
