* cml_buf_1 tail current with the pair fully switched
* ==============================================================================
* tail_switched.sp : supply current less the reference, against n x I_ref
* ==============================================================================

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u

* A high by the full input swing
va1  a1  0 {vdd}
van1 an1 0 {vdd - 0.3}
x1 a1 an1 y1 yn1 ir1 vdd vss cml_buf_1

.control
set num_threads=1
op
let tail_ua    = (-i(vdd) - 50e-6) * 1e6
let tail_error = tail_ua / 100 - 1
let tail_vds   = v(x1.tail)
let iref_v     = v(ir1)
print tail_ua tail_error tail_vds iref_v
.endc
.end
