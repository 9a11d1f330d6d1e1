* drystep-vga tran: 12.5 GBd PAM4 through the whole circuit
*----------------------------------------------------------------------
* tran.sp  PAM4 eye at codes 0 and 7 into the equalizer copy
*----------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.inc
.include pam4_pwl.inc
.param vicm=1.55 code=0
* 800 mVppd at the output: the input peak is 0.4 V over the nominal gain
.param amplitude={0.4 / pwr(10, code / 10)}

xpattern  PATTERN 0  pam4_unit
bsp       SP  0  v = {vicm} + {amplitude} / 2 * v(PATTERN)
bsn       SN  0  v = {vicm} - {amplitude} / 2 * v(PATTERN)

.control
set wr_singlescale
set wr_vecnames
foreach c 0 7
  alterparam code=$c
  reset
  tran 2p 13.8n
  let voutd = v(outp) - v(outn)
  wrdata tran_code{$c}.txt voutd
end
.endc
.end
