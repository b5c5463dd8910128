* cml_dlat_1 sizing study at schematic level, levels, tail and hold
* ==============================================================================
* dlat_sizing.sp : latch pair, clock, tail and load sizes
* ==============================================================================

* ------------------------------------------------------------------------------
* Sizes
* ------------------------------------------------------------------------------
.param w_track  = 3.6u
.param ng_track = 6
.param w_hold   = 6.0u
.param ng_hold  = 10
.param w_clock  = 9u
.param ng_clock = 10
.param w_tail   = 10.8u
.param l_tail   = 0.3u
.param ng_tail  = 12
.param l_load   = 6.734u
.param c_out    = 3f
.param c_inner  = 1f
.param hi_drop  = 0.03
.param in_sw    = 0.30

* ------------------------------------------------------------------------------
* Latch with wiring, transparent while ck is high
* ------------------------------------------------------------------------------
.subckt dlat d dn ck ckn q qn iref vdd vss
xd1 qn   d    nt   vss sg13_lv_nmos w={w_track} l=0.13u    ng={ng_track}
xd2 q    dn   nt   vss sg13_lv_nmos w={w_track} l=0.13u    ng={ng_track}
xh1 qn   q    nh   vss sg13_lv_nmos w={w_hold}  l=0.13u    ng={ng_hold}
xh2 q    qn   nh   vss sg13_lv_nmos w={w_hold}  l=0.13u    ng={ng_hold}
xc1 nt   ck   tail vss sg13_lv_nmos w={w_clock} l=0.13u    ng={ng_clock}
xc2 nh   ckn  tail vss sg13_lv_nmos w={w_clock} l=0.13u    ng={ng_clock}
xt1 tail iref vss  vss sg13_lv_nmos w={w_tail}  l={l_tail} ng={ng_tail}
xt2 tail iref vss  vss sg13_lv_nmos w={w_tail}  l={l_tail} ng={ng_tail}
xr0 iref iref vss  vss sg13_lv_nmos w={w_tail}  l={l_tail} ng={ng_tail}
xr1 qn   vdd  vdd  rppd w=0.5u l={l_load}
xr2 q    vdd  vdd  rppd w=0.5u l={l_load}
cq  q    vss  {c_out}
cqn qn   vss  {c_out}
cnt nt   vss  {c_inner}
cnh nh   vss  {c_inner}
ct  tail vss  {c_inner}
.ends

* ------------------------------------------------------------------------------
* Transparent latch, ck and d high at vdd - hi_drop
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0
v1   s1  0 {vdd}
ir1  vdd ir1 50u
vhi  hi  0 {vdd - hi_drop}
vlo  lo  0 {vdd - hi_drop - in_sw}
x1 hi lo hi lo q1 qn1 ir1 s1 vss dlat

* ------------------------------------------------------------------------------
* Holding latches, d flips against the stored value
* ------------------------------------------------------------------------------

* clock of 0.30 V in x2, 0.25 V in x3, falling at 1 ns
v2   s2  0 {vdd}
v3   s3  0 {vdd}
ir2  vdd ir2 50u
ir3  vdd ir3 50u
vck2  ck2  0 pulse({vdd - hi_drop} {vdd - hi_drop - 0.30} 1n 20p 20p 10n 20n)
vckn2 ckn2 0 pulse({vdd - hi_drop - 0.30} {vdd - hi_drop} 1n 20p 20p 10n 20n)
vck3  ck3  0 pulse({vdd - hi_drop} {vdd - hi_drop - 0.25} 1n 20p 20p 10n 20n)
vckn3 ckn3 0 pulse({vdd - hi_drop - 0.25} {vdd - hi_drop} 1n 20p 20p 10n 20n)
vd   dd  0 pulse({vdd - hi_drop} {vdd - hi_drop - in_sw} 1.5n 20p 20p 10n 20n)
vdn  ddn 0 pulse({vdd - hi_drop - in_sw} {vdd - hi_drop} 1.5n 20p 20p 10n 20n)
x2 dd ddn ck2 ckn2 q2 qn2 ir2 s2 vss dlat
x3 dd ddn ck3 ckn3 q3 qn3 ir3 s3 vss dlat

.control
set num_threads=1

* transparent, DC
op
let t_tail_vds   = v(x1.tail)
let t_tail_vdss  = @n.x1.xt1.nsg13_lv_nmos[vdss]
let t_margin     = t_tail_vds - t_tail_vdss
let t_clock_vds  = v(x1.nt) - v(x1.tail)
let t_clock_vdss = @n.x1.xc1.nsg13_lv_nmos[vdss]
let t_tail_ua    = -i(v1) * 1e6
let t_tail_pc    = (-i(v1) / 100e-6 - 1) * 100
let t_high_drop  = v(vdd) - max(v(q1), v(qn1))
let t_low_drop   = v(vdd) - min(v(q1), v(qn1))
let t_swing      = abs(v(q1) - v(qn1))
print t_tail_vds t_tail_vdss t_margin t_clock_vds t_clock_vdss
print t_tail_ua t_tail_pc t_high_drop t_low_drop t_swing

* hold, 1 ps fixed step, judged over 5.5 to 6 ns
save all @n.x2.xt1.nsg13_lv_nmos[vdss] @n.x3.xt1.nsg13_lv_nmos[vdss]
tran 1p 6n 0 1p
meas tran h2_q     avg v(q2)     from=5.5n to=6n
meas tran h2_qn    avg v(qn2)    from=5.5n to=6n
meas tran h3_q     avg v(q3)     from=5.5n to=6n
meas tran h3_qn    avg v(qn3)    from=5.5n to=6n
meas tran h2_tail  avg v(x2.tail) from=5.5n to=6n
meas tran h2_nh    avg v(x2.nh)  from=5.5n to=6n
meas tran h2_vdss  avg @n.x2.xt1.nsg13_lv_nmos[vdss] from=5.5n to=6n
meas tran h2_i     avg i(v2)     from=5.5n to=6n
meas tran h3_tail  avg v(x3.tail) from=5.5n to=6n
meas tran h3_vdss  avg @n.x3.xt1.nsg13_lv_nmos[vdss] from=5.5n to=6n
meas tran h3_i     avg i(v3)     from=5.5n to=6n
meas tran h_vdd    avg v(vdd)    from=5.5n to=6n
let h2_swing     = h2_q - h2_qn
let h3_swing     = h3_q - h3_qn
let h2_high_drop = h_vdd - h2_q
let h2_low_drop  = h_vdd - h2_qn
let h2_margin    = h2_tail - h2_vdss
let h3_margin    = h3_tail - h3_vdss
let h2_clock_vds = h2_nh - h2_tail
let h2_tail_pc   = (-h2_i / 100e-6 - 1) * 100
let h3_tail_pc   = (-h3_i / 100e-6 - 1) * 100
print h2_swing h3_swing h2_high_drop h2_low_drop
print h2_margin h3_margin h2_clock_vds h2_tail_pc h3_tail_pc
.endc
.end
