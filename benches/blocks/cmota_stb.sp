cmota_stb
*-------------------------------------------------------------
* cmota_stb.sp  VTOP loop gain, DC point and start-up of vga_cmota
*-------------------------------------------------------------

.param vicm=1.55

* ---- Supplies, inputs and bias ------------------------------
Vvcc    vdd  0     {vdd}
Vicc    vdd  vccc  0
Vinp    inps 0     {vicm}
Vinn    inns 0     {vicm}
Rsp     inps inp   50
Rsn     inns inn   50
Inb     0    nb    100u
XMREF   nb   nb    0    0    sg13_hv_nmos w=4u l=1u ng=1 m=1

* ---- Cell ---------------------------------------------------
XDUT    vccc 0 inp inn cp cn nb vtc vga_cmota

* ---- Loop break at VTOP (Tian) ------------------------------
* Vi carries the voltage injection, Ii the current injection into the fixture side.
Vi      vtf  vtc   DC 0 AC 1
Ii      0    vtf   DC 0 AC 0

* ---- Fixture: collector loads and follower collectors -------
XRLP    vtf  cp    0    rppd w=5u l=2.81u m=1 b=0
XRLN    vtf  cn    0    rppd w=5u l=2.81u m=1 b=0
XRFP    vtf  fp    0    rppd w=5u l=1.078u m=1 b=0
XRFN    vtf  fn    0    rppd w=5u l=1.078u m=1 b=0

* ---- Fixture: npn13G2 sinks, 2.5 mA a collector, 3 mA a follower
Ibias   vdd  qb    250u
XQB     qb   qb    eb   0    npn13G2 Nx=1
REB     eb   0     1k
XQP1    cp   qb    ep   0    npn13G2 Nx=1
XQP2    cp   qb    ep   0    npn13G2 Nx=1
XQP3    cp   qb    ep   0    npn13G2 Nx=1
XQP4    cp   qb    ep   0    npn13G2 Nx=1
XQP5    cp   qb    ep   0    npn13G2 Nx=1
XQP6    cp   qb    ep   0    npn13G2 Nx=1
XQP7    cp   qb    ep   0    npn13G2 Nx=1
XQP8    cp   qb    ep   0    npn13G2 Nx=1
XQP9    cp   qb    ep   0    npn13G2 Nx=1
XQP10   cp   qb    ep   0    npn13G2 Nx=1
REP     ep   0     100
XQN1    cn   qb    en   0    npn13G2 Nx=1
XQN2    cn   qb    en   0    npn13G2 Nx=1
XQN3    cn   qb    en   0    npn13G2 Nx=1
XQN4    cn   qb    en   0    npn13G2 Nx=1
XQN5    cn   qb    en   0    npn13G2 Nx=1
XQN6    cn   qb    en   0    npn13G2 Nx=1
XQN7    cn   qb    en   0    npn13G2 Nx=1
XQN8    cn   qb    en   0    npn13G2 Nx=1
XQN9    cn   qb    en   0    npn13G2 Nx=1
XQN10   cn   qb    en   0    npn13G2 Nx=1
REN     en   0     100
XQFP1   fp   qb    efp  0    npn13G2 Nx=1
XQFP2   fp   qb    efp  0    npn13G2 Nx=1
XQFP3   fp   qb    efp  0    npn13G2 Nx=1
XQFP4   fp   qb    efp  0    npn13G2 Nx=1
XQFP5   fp   qb    efp  0    npn13G2 Nx=1
XQFP6   fp   qb    efp  0    npn13G2 Nx=1
XQFP7   fp   qb    efp  0    npn13G2 Nx=1
XQFP8   fp   qb    efp  0    npn13G2 Nx=1
XQFP9   fp   qb    efp  0    npn13G2 Nx=1
XQFP10  fp   qb    efp  0    npn13G2 Nx=1
XQFP11  fp   qb    efp  0    npn13G2 Nx=1
XQFP12  fp   qb    efp  0    npn13G2 Nx=1
REFP    efp  0     83.33
XQFN1   fn   qb    efn  0    npn13G2 Nx=1
XQFN2   fn   qb    efn  0    npn13G2 Nx=1
XQFN3   fn   qb    efn  0    npn13G2 Nx=1
XQFN4   fn   qb    efn  0    npn13G2 Nx=1
XQFN5   fn   qb    efn  0    npn13G2 Nx=1
XQFN6   fn   qb    efn  0    npn13G2 Nx=1
XQFN7   fn   qb    efn  0    npn13G2 Nx=1
XQFN8   fn   qb    efn  0    npn13G2 Nx=1
XQFN9   fn   qb    efn  0    npn13G2 Nx=1
XQFN10  fn   qb    efn  0    npn13G2 Nx=1
XQFN11  fn   qb    efn  0    npn13G2 Nx=1
XQFN12  fn   qb    efn  0    npn13G2 Nx=1
REFN    efn  0     83.33

* ---- Start-up state -----------------------------------------
* Each transient starts from an operating point with VTOP held at 0, then at VCC.
.param vtop_start=0
.ic v(vtc)={vtop_start*vdd}

.options method=gear reltol=1e-4

.control
* ---- Operating point ----------------------------------------
op
let vtop_v     = v(vtc)
let vcm_op     = (v(cp) + v(cn))/2
let vcm_err_mv = (vcm_op - (v(inp) + v(inn))/2 - 0.15)*1000
let iota_ma    = (i(vicc) + i(vi))*1000
print vtop_v vcm_err_mv iota_ma

* ---- Loop gain: voltage run, then current run ---------------
ac dec 40 10 10G
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10 10G
let tv   = -ac1.v(vtc)/ac1.v(vtf)
let ip   = -i(vi)
let ti   = -ip/(ip + 1)
let tl   = (tv*ti - 1)/(tv + ti + 2)
let tdb  = db(tl)
let tdeg = cph(tl)*180/pi
meas ac ugf_hz when tdb=0 cross=last
meas ac phase_at_ugf find tdeg when tdb=0 cross=last
meas ac loop_gain_db find tdb at=10
let pm_deg = 180 + phase_at_ugf
print pm_deg

* ---- Start-up from either rail ------------------------------
* Settling is counted until the collector common mode stays within 10 mV of its operating point.
tran 0.5n 1.5u
let dev = abs((v(cp) + v(cn))/2 - op1.vcm_op)
meas tran t_low when dev=10m cross=last
let settle_low_ns = t_low*1e9
print settle_low_ns
alterparam vtop_start = 1
reset
tran 0.5n 1.5u
let dev = abs((v(cp) + v(cn))/2 - op1.vcm_op)
meas tran t_high when dev=10m cross=last
let settle_high_ns = t_high*1e9
print settle_high_ns
.endc

.end
