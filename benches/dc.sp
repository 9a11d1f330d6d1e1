* drystep-vga dc: transfer at codes 0 and 7 for the linearity error
*----------------------------------------------------------------------
* dc.sp  DC transfer over the full output swing
*----------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.inc
.param vicm=1.55 code=0

* differential drive, swept through vdiff
vdiff  DIFF  0  dc 0
bsp    SP    0  v = {vicm} + v(DIFF) / 2
bsn    SN    0  v = {vicm} - v(DIFF) / 2

.control
set wr_singlescale
set wr_vecnames
foreach c 0 7
  alterparam code=$c
  reset
  * 1.5 times the input that gives 800 mVppd at the nominal gain, 300 steps
  let high = 0.6 / exp(ln(10) * $c / 10)
  let low = -high
  let step = high / 150
  dc vdiff $&low $&high $&step
  let vind = v(diff)
  let voutd = v(outp) - v(outn)
  wrdata dc_code{$c}.txt vind voutd
end
.endc
.end
