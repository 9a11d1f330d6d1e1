*----------------------------------------------------------------------
* ac.inc  Gain sweep of every code, shared by the ac decks
*----------------------------------------------------------------------
.include fixture.inc
.param vicm=1.55 code=0

vsp  SP  0  dc {vicm}  ac 0.5
vsn  SN  0  dc {vicm}  ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac dec 40 1e7 1e11
  let gain = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
  wrdata ac_code{$c}.txt gain
end
.endc
