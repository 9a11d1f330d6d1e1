vga_bias replica loop: stability, start-up and bias currents
*-------------------------------------------------------------
* bias_stb.sp  Replica loop margin, start-up and bias outputs
*-------------------------------------------------------------

.param vicm=1.55
.param hold=0

*-------------------------------------------------------------
* Supplies and inputs
*-------------------------------------------------------------
vcc   vcc   0  dc {vdd}  pwl(0 0 100n {vdd})
iref  vcc   iref  dc 100u  pwl(0 0 100n 100u)
vinp  inp   0  {vicm}
vinn  inn   0  {vicm}

xdut vcc 0 iref inp inn nb_core nb_buf nb_ota vgon vgsense vga_bias

*-------------------------------------------------------------
* Tian probe between the rail driver and the replica gate
*-------------------------------------------------------------
vprobe  vgon  vgsense  dc 0  ac 0
iprobe  0     vgon     dc 0  ac 0
cdrv    vgon  0        2p

* Holds VGON at VCC through the supply ramp when hold=1, so the
* loop must come down from the upper rail.
shold  vcc   vgon  hctl 0  swhold
vhctl  hctl  0     dc 0  pwl(0 {hold} 100n {hold} 101n 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12

*-------------------------------------------------------------
* Consumer copies of the NB diodes (same Vgs and Vds)
*-------------------------------------------------------------
ecore   dcore  0       nb_core 0  1
vmcore  dcore  dcore_m 0
xmcore  dcore_m nb_core 0 0  sg13_hv_nmos w=4u l=1u ng=1 m=1
ebuf    dbuf   0       nb_buf 0  1
vmbuf   dbuf   dbuf_m  0
xmbuf   dbuf_m nb_buf 0 0  sg13_hv_nmos w=4u l=1u ng=1 m=1
eota    dota   0       nb_ota 0  1
vmota   dota   dota_m  0
xmota   dota_m nb_ota 0 0  sg13_hv_nmos w=4u l=1u ng=1 m=1

*-------------------------------------------------------------
* Copies of the replica switch and reference resistor
*-------------------------------------------------------------
* Each copy sees the terminal voltages of its original, so at a corner its
* current is the original's. Under mismatch the copies draw their own errors.
eswd    cswd    0  xdut.switch_drain 0  1
esrc    csrc    0  xdut.emitter_copy 0  1
vmsw    cswd    cswd_m  0
xmsw    cswd_m  vgsense csrc 0  sg13_hv_nmos w=10u l=0.45u ng=2 m=1
eref    cref    0  xdut.reference_top 0  1
vmref   cref    cref_m  0
xrref   cref_m  csrc 0  rppd w=1e-6 l=11.34e-6 m=1 b=0

.options method=gear reltol=1e-4

.control
set num_threads=1

*-------------------------------------------------------------
* Operating point
*-------------------------------------------------------------
op
let vgon_v = v(vgon)
let vgon_room_v = v(vcc) - v(vgon)
set vgon_op = "$&vgon_v"
let iref_v = v(iref)
let emitter_copy_v = v(xdut.emitter_copy)
let copy_vce_v = v(xdut.copy_collector) - v(xdut.emitter_copy)
let switch_vds_mv = 1e3 * (v(cswd) - v(csrc))
let replica_ron_ohm = (v(cswd) - v(csrc)) / i(vmsw)
let reference_r_ohm = (v(cref) - v(csrc)) / i(vmref)
let ron_err_pct = 100 * (replica_ron_ohm / (0.2 * reference_r_ohm) - 1)
let inb_core_ua = 1e6 * i(vmcore)
let inb_buf_ua = 1e6 * i(vmbuf)
let inb_ota_ua = 1e6 * i(vmota)
print vgon_v vgon_room_v iref_v emitter_copy_v copy_vce_v
print switch_vds_mv replica_ron_ohm reference_r_ohm ron_err_pct
print inb_core_ua inb_buf_ua inb_ota_ua

*-------------------------------------------------------------
* Loop gain, Tian's two runs
*-------------------------------------------------------------
* Voltage injection gives Tv = -v(vgon)/v(vgsense), current injection into
* vgon gives Ti = (1 - i2)/i2. Then T = (Tv Ti - 1)/(Tv + Ti + 2).
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 10g
let vx1 = v(vgon)
let vy1 = v(vgsense)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 10g
let i2 = i(vprobe)
let tv = -ac1.vx1 / ac1.vy1
let ti = (1 - i2) / i2
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let loop_gain_db = db(tloop[0])
meas ac replica_ugf_hz when tmag=1 fall=1
meas ac loop_phase_deg find tph when tmag=1 fall=1
let replica_pm_deg = 180 + loop_phase_deg
print loop_gain_db replica_pm_deg

*-------------------------------------------------------------
* Start-up from the lower rail, then from the upper rail
*-------------------------------------------------------------
* Settling is the last exit from a 10 mV band around the operating point,
* counted from the end of the ramp.
tran 0.5n 3u
let verr = abs(v(vgon) - $vgon_op)
meas tran settle_low_s when verr=0.01 cross=last
meas tran vgon_low_v find v(vgon) at=3u
set settle_low = "$&settle_low_s"
set vgon_low = "$&vgon_low_v"
let isupply = i(vcc)
let ibias_ma = -1e3 * isupply[length(isupply) - 1]
print ibias_ma

alterparam hold=1
reset
tran 0.5n 3u
let verr = abs(v(vgon) - $vgon_op)
meas tran settle_high_s when verr=0.01 cross=last
meas tran vgon_high_v find v(vgon) at=3u
compose settle_both values $settle_low $&settle_high_s
let start_settle_ns = 1e9 * (vecmax(settle_both) - 100n)
compose end_both values $vgon_low $&vgon_high_v
let start_err_mv = 1e3 * vecmax(abs(end_both - $vgon_op))
print start_settle_ns start_err_mv
.endc

.end
