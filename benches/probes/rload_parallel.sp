* cml_buf_1 with a second rppd load pair on its outputs
* ==============================================================================
* rload_parallel.sp : output levels with an added 3 kohm load pair
* ==============================================================================

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u

* A high, added loads like the cell's own
va1  a1  0 {vdd}
van1 an1 0 {vdd - 0.3}
x1 a1 an1 y1 yn1 ir1 vdd vss cml_buf_1
xl1 vdd y1  vdd rppd w=0.5e-6 l=5.565e-6
xl2 vdd yn1 vdd rppd w=0.5e-6 l=5.565e-6

.control
set num_threads=1
op
let high_drop = v(vdd) - v(y1)
let low_drop  = v(vdd) - v(yn1)
let swing     = v(y1) - v(yn1)
print high_drop low_drop swing
.endc
.end
