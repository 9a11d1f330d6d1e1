*----------------------------------------------------------------------
* transistor.inc  Transistor runs that the model is fitted to
*----------------------------------------------------------------------
* Included after the fixture; the same differential source serves the
* ac, dc and transient runs at every code.
.param vicm=1.55 code=0 tone=1e9
.param amplitude={0.2 / pwr(10, code / 10)}
.param sweep={0.6 / pwr(10, code / 10)}

vdiff  DIFF  0  dc 0  ac 1  sin(0 {amplitude} {tone})
bsp    SP    0  v = {vicm} + v(DIFF) / 2
bsn    SN    0  v = {vicm} - v(DIFF) / 2

.control
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset

  * output common mode
  op
  let vocm = (v(outp) + v(outn)) / 2
  echo "vocm_code$c $&vocm"

  * small signal at the source and at the pins
  ac dec 40 1e7 1e11
  let hs = (v(outp) - v(outn)) / (v(sp) - v(sn))
  let hs_mag = mag(hs)
  let zin = (v(inp) - v(inn)) / ((v(sp) - v(inp)) / 50)
  let rin = real(zin)
  wrdata ac_code{$c}.txt hs_mag rin

  * transfer, 1.5 times the input for 800 mVppd
  let high = 0.6 / exp(ln(10) * $c / 10)
  let low = -high
  let step = high / 150
  dc vdiff $&low $&high $&step
  let vpin = v(inp) - v(inn)
  let vsource = v(sp) - v(sn)
  let voutd = v(outp) - v(outn)
  wrdata dc_code{$c}.txt vpin vsource voutd

  * tone for 400 mVppd out
  tran 2p 3n
  let vsource = v(sp) - v(sn)
  let voutd = v(outp) - v(outn)
  wrdata tran_code{$c}.txt vsource voutd
end
.endc
