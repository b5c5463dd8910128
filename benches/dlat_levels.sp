* cml_dlat_1 output levels and swing, transparent and holding
* ==============================================================================
* dlat_levels.sp : latch output levels, both states and values
* ==============================================================================

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u
ir2 vdd ir2 50u
ir3 vdd ir3 50u
ir4 vdd ir4 50u

* levels, the worst legal input: high at vdd - 0.03 V, 0.25 V swing
vhi hi 0 {vdd - 0.03}
vlo lo 0 {vdd - 0.28}

* transparent: D high in x1, D low in x2
x1 hi lo hi lo q1 qn1 ir1 vdd vss cml_dlat_1
x2 lo hi hi lo q2 qn2 ir2 vdd vss cml_dlat_1

* hold: capture, CK falls at 1 ns, D flips at 1.5 ns
vck  ck  0 pulse({vdd - 0.03} {vdd - 0.28} 1n 20p 20p 10n 20n)
vckn ckn 0 pulse({vdd - 0.28} {vdd - 0.03} 1n 20p 20p 10n 20n)
vd3  d3  0 pulse({vdd - 0.03} {vdd - 0.28} 1.5n 20p 20p 10n 20n)
vdn3 dn3 0 pulse({vdd - 0.28} {vdd - 0.03} 1.5n 20p 20p 10n 20n)
vd4  d4  0 pulse({vdd - 0.28} {vdd - 0.03} 1.5n 20p 20p 10n 20n)
vdn4 dn4 0 pulse({vdd - 0.03} {vdd - 0.28} 1.5n 20p 20p 10n 20n)
x3 d3 dn3 ck ckn q3 qn3 ir3 vdd vss cml_dlat_1
x4 d4 dn4 ck ckn q4 qn4 ir4 vdd vss cml_dlat_1

.control
set num_threads=1

* transparent, DC
op
let vsup        = v(vdd)
let high_min    = min(v(q1), v(qn2))
let low_max     = max(v(qn1), v(q2))
let t_high_drop = vsup - high_min
let t_low_drop  = vsup - low_max
let t_swing_min = high_min - low_max
let t_swing_max = max(v(q1), v(qn2)) - min(v(qn1), v(q2))
print t_high_drop t_low_drop t_swing_min t_swing_max

* hold, 1 ps fixed step, judged over 5.5 to 6 ns
tran 1p 6n 0 1p
meas tran hq3  avg v(q3)  from=5.5n to=6n
meas tran hqn3 avg v(qn3) from=5.5n to=6n
meas tran hq4  avg v(q4)  from=5.5n to=6n
meas tran hqn4 avg v(qn4) from=5.5n to=6n
meas tran hvdd avg v(vdd) from=5.5n to=6n
let h_high      = min(hq3, hqn4)
let h_low       = max(hqn3, hq4)
let h_high_drop = hvdd - h_high
let h_low_drop  = hvdd - h_low
let h_swing_min = h_high - h_low
let h_swing_max = max(hq3, hqn4) - min(hqn3, hq4)
print h_high_drop h_low_drop h_swing_min h_swing_max
.endc
.end
