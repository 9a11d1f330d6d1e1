* drystep-vga pwr: supply power at code 7 with PAM4 applied
*----------------------------------------------------------------------
* pwr.sp  Supply power from VCC, taken from a transient
*----------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.inc
.include pam4_pwl.inc
.param vicm=1.55 code=7
.param amplitude={0.4 / pwr(10, code / 10)}

xpattern  PATTERN 0  pam4_unit
bsp       SP  0  v = {vicm} + {amplitude} / 2 * v(PATTERN)
bsn       SN  0  v = {vicm} - {amplitude} / 2 * v(PATTERN)

.tran 2p 6n
.meas tran supply_a avg i(vcc) from=2n to=6n
.meas tran power_mw param='-supply_a * vdd * 1000'
.end
