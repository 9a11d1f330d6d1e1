* drystep-vga trough: forward base-collector voltage at the code-0 trough
*----------------------------------------------------------------------
* trough.sp  Every npn13G2 with 800 mVppd held at the input, code 0
*----------------------------------------------------------------------
.include ../../spice/vga.spice
.include ../fixture.inc
.include ../../build/probes/op_probes.inc
.param vicm=1.50 code=0 side=-1

bsp    SP    0  v = {vicm} + {side} * 0.2
bsn    SN    0  v = {vicm} - {side} * 0.2

.control
set filetype=ascii
alterparam side=-1
reset
op
write trough_low.raw
alterparam side=1
reset
op
write trough_high.raw
.endc
.end
