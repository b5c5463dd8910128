* cml_buf_1 delay, fanout of one with 2 fF of wiring on each output
* ==============================================================================
* delay_fo1.sp : differential delay of the middle buffer of three
* ==============================================================================

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u
ir2 vdd ir2 50u
ir3 vdd ir3 50u

* driver, device under test, load
va  a  0 pulse({vdd - 0.3} {vdd} 100p 20p 20p 480p 1n)
van an 0 pulse({vdd} {vdd - 0.3} 100p 20p 20p 480p 1n)
x1 a  an  b  bn  ir1 vdd vss cml_buf_1
x2 b  bn  c  cn  ir2 vdd vss cml_buf_1
x3 c  cn  d  dn  ir3 vdd vss cml_buf_1

* wiring
cw1 c  0 2f
cw2 cn 0 2f

.control
set num_threads=1

* 0.2 ps step, also the maximum step. ngspice still shortens the step after each
* source edge, so a coarser maximum step alone barely moves the delay.
tran 0.2p 1.2n 0 0.2p
let din  = v(b) - v(bn)
let dout = v(c) - v(cn)
meas tran rise_s trig din val=0 rise=1 targ dout val=0 rise=1
meas tran fall_s trig din val=0 fall=1 targ dout val=0 fall=1
let delay_rise_ps = rise_s * 1e12
let delay_fall_ps = fall_s * 1e12
let delay_ps = max(delay_rise_ps, delay_fall_ps)
print delay_rise_ps delay_fall_ps delay_ps
.endc
.end
