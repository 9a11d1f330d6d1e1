* drystep-vga mm: offset and gain at code 7, one mismatch sample a run
*----------------------------------------------------------------------
* mm.sp  Input-referred offset and 100 MHz gain at code 7
*----------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.inc
.param vicm=1.55 code=7

vdiff  DIFF  0  dc 0 ac 1
bsp    SP    0  v = {vicm} + v(DIFF) / 2
bsn    SN    0  v = {vicm} - v(DIFF) / 2

.control
dc vdiff -30m 30m 2m
let voutd = v(outp) - v(outn)
meas dc offset_v find v(diff) when voutd=0
let offset_mv = offset_v * 1000
echo "offset_mv = $&offset_mv"
ac lin 3 90meg 110meg
let gainac = mag(v(outp) - v(outn))
meas ac gain find gainac at=100meg
.endc
.end
