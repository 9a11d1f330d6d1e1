*----------------------------------------------------------------------
* behaviour.inc  The fitted model at every code
*----------------------------------------------------------------------
* Included after model_cards.inc, which holds .model vga_code0..7 and
* the parameter vicm. Each code has its own source, 50 ohm halves and
* model instance, so that one run covers the eight codes.
.param tone=1e9

*---- code 0 --------------------------------------------------------------
vd0    D0    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 0 / 10)} {tone})
bsp0   SP0   0  v = {vicm} + v(D0) / 2
bsn0   SN0   0  v = {vicm} - v(D0) / 2
rsp0   SP0   INP0  50
rsn0   SN0   INN0  50
ndut0  INP0  INN0  OUTP0  OUTN0  vga_code0

*---- code 1 --------------------------------------------------------------
vd1    D1    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 1 / 10)} {tone})
bsp1   SP1   0  v = {vicm} + v(D1) / 2
bsn1   SN1   0  v = {vicm} - v(D1) / 2
rsp1   SP1   INP1  50
rsn1   SN1   INN1  50
ndut1  INP1  INN1  OUTP1  OUTN1  vga_code1

*---- code 2 --------------------------------------------------------------
vd2    D2    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 2 / 10)} {tone})
bsp2   SP2   0  v = {vicm} + v(D2) / 2
bsn2   SN2   0  v = {vicm} - v(D2) / 2
rsp2   SP2   INP2  50
rsn2   SN2   INN2  50
ndut2  INP2  INN2  OUTP2  OUTN2  vga_code2

*---- code 3 --------------------------------------------------------------
vd3    D3    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 3 / 10)} {tone})
bsp3   SP3   0  v = {vicm} + v(D3) / 2
bsn3   SN3   0  v = {vicm} - v(D3) / 2
rsp3   SP3   INP3  50
rsn3   SN3   INN3  50
ndut3  INP3  INN3  OUTP3  OUTN3  vga_code3

*---- code 4 --------------------------------------------------------------
vd4    D4    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 4 / 10)} {tone})
bsp4   SP4   0  v = {vicm} + v(D4) / 2
bsn4   SN4   0  v = {vicm} - v(D4) / 2
rsp4   SP4   INP4  50
rsn4   SN4   INN4  50
ndut4  INP4  INN4  OUTP4  OUTN4  vga_code4

*---- code 5 --------------------------------------------------------------
vd5    D5    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 5 / 10)} {tone})
bsp5   SP5   0  v = {vicm} + v(D5) / 2
bsn5   SN5   0  v = {vicm} - v(D5) / 2
rsp5   SP5   INP5  50
rsn5   SN5   INN5  50
ndut5  INP5  INN5  OUTP5  OUTN5  vga_code5

*---- code 6 --------------------------------------------------------------
vd6    D6    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 6 / 10)} {tone})
bsp6   SP6   0  v = {vicm} + v(D6) / 2
bsn6   SN6   0  v = {vicm} - v(D6) / 2
rsp6   SP6   INP6  50
rsn6   SN6   INN6  50
ndut6  INP6  INN6  OUTP6  OUTN6  vga_code6

*---- code 7 --------------------------------------------------------------
vd7    D7    0  dc 0  ac 1  sin(0 {0.2 / pwr(10, 7 / 10)} {tone})
bsp7   SP7   0  v = {vicm} + v(D7) / 2
bsn7   SN7   0  v = {vicm} - v(D7) / 2
rsp7   SP7   INP7  50
rsn7   SN7   INN7  50
ndut7  INP7  INN7  OUTP7  OUTN7  vga_code7

.control
pre_osdi vga.osdi
set wr_singlescale
set wr_vecnames

* small signal at the source
ac dec 40 1e7 1e11
foreach c 0 1 2 3 4 5 6 7
  let hs_mag = mag((v(outp$c) - v(outn$c)) / (v(sp$c) - v(sn$c)))
  wrdata model_ac_code{$c}.txt hs_mag
end

* tone for 400 mVppd out
tran 2p 3n
foreach c 0 1 2 3 4 5 6 7
  let vsource = v(sp$c) - v(sn$c)
  let voutd = v(outp$c) - v(outn$c)
  wrdata model_tran_code{$c}.txt vsource voutd
end

* transfer at the end codes
dc vd0 -0.6 0.6 0.004
let vsource = v(sp0) - v(sn0)
let voutd = v(outp0) - v(outn0)
wrdata model_dc_code0.txt vsource voutd
dc vd7 -0.12 0.12 0.0008
let vsource = v(sp7) - v(sn7)
let voutd = v(outp7) - v(outn7)
wrdata model_dc_code7.txt vsource voutd
.endc
