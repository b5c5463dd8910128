* cml_buf_1 output levels and swing, both input states
* ==============================================================================
* swing.sp : DC output levels of cml_buf_1 at the library's input levels
* ==============================================================================

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u
ir2 vdd ir2 50u

* input levels: the worst legal input, high at vdd - 0.03 V with a 0.25 V swing
.param in_drop=0.03 in_swing=0.25

* A high in x1, A low in x2
va1  a1  0 {vdd - in_drop}
van1 an1 0 {vdd - in_drop - in_swing}
va2  a2  0 {vdd - in_drop - in_swing}
van2 an2 0 {vdd - in_drop}
x1 a1 an1 y1 yn1 ir1 vdd vss cml_buf_1
x2 a2 an2 y2 yn2 ir2 vdd vss cml_buf_1

.control
set num_threads=1
op
let vsup      = v(vdd)
let high_min  = min(v(y1), v(yn2))
let low_max   = max(v(yn1), v(y2))
let high_drop = vsup - high_min
let low_drop  = vsup - low_max
let swing_min = high_min - low_max
let swing_max = max(v(y1), v(yn2)) - min(v(yn1), v(y2))
print high_drop low_drop swing_min swing_max
.endc
.end
