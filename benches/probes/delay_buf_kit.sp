* sg13g2_buf_1 delay, fanout of one with 2 fF of wiring on its output
* ==============================================================================
* delay_buf_kit.sp : kit buffer delay on the delay_fo1 bench
* ==============================================================================
* The kit's CMOS buffer on the bench of benches/delay_fo1.sp: a driver of the
* same cell, the cell under test, one more as its load and 2 fF on its output.
* The input swings rail to rail and the delay is taken at vdd / 2. Run on the
* netlist from signoff extract signoff/tailcheck.toml sg13g2_buf_1.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* driver, device under test, load
va a 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)
x1 b a vdd vss sg13g2_buf_1
x2 c b vdd vss sg13g2_buf_1
x3 d c vdd vss sg13g2_buf_1

* wiring
cw1 c 0 2f

.control
set num_threads=1

* 0.2 ps step, also the maximum step, as in delay_fo1.sp
tran 0.2p 1.2n 0 0.2p
let half = mean(v(vdd)) / 2
meas tran rise_s trig v(b) val=$&half rise=1 targ v(c) val=$&half rise=1
meas tran fall_s trig v(b) val=$&half fall=1 targ v(c) val=$&half fall=1
let delay_rise_ps = rise_s * 1e12
let delay_fall_ps = fall_s * 1e12
let delay_ps = max(delay_rise_ps, delay_fall_ps)
print delay_rise_ps delay_fall_ps delay_ps
.endc
.end
