* cml_buf_1 chain of ten, supply power toggling at 1 Gb/s
* ==============================================================================
* chain_power.sp : ten cml_buf_1 in a row, toggling and static supply power
* ==============================================================================

* supplies and bias; the load buffer x11 has a supply of its own
vdd   vdd   0 {vdd}
vdd11 vdd11 0 {vdd}
vss   vss   0 0
ir1  vdd   ir1  50u
ir2  vdd   ir2  50u
ir3  vdd   ir3  50u
ir4  vdd   ir4  50u
ir5  vdd   ir5  50u
ir6  vdd   ir6  50u
ir7  vdd   ir7  50u
ir8  vdd   ir8  50u
ir9  vdd   ir9  50u
ir10 vdd   ir10 50u
ir11 vdd11 ir11 50u

* input: 1010 between the input levels; a Liberty slew is 0.4 of the ramp
.param bit=1n slew=30p ramp={slew / 0.4}
va  a0  0 pulse({vdd - 0.28} {vdd - 0.03} 200p {ramp} {ramp} {bit - ramp} {2 * bit})
van an0 0 pulse({vdd - 0.03} {vdd - 0.28} 200p {ramp} {ramp} {bit - ramp} {2 * bit})

* chain and its load
x1  a0 an0 y1  yn1  ir1  vdd   vss cml_buf_1
x2  y1 yn1 y2  yn2  ir2  vdd   vss cml_buf_1
x3  y2 yn2 y3  yn3  ir3  vdd   vss cml_buf_1
x4  y3 yn3 y4  yn4  ir4  vdd   vss cml_buf_1
x5  y4 yn4 y5  yn5  ir5  vdd   vss cml_buf_1
x6  y5 yn5 y6  yn6  ir6  vdd   vss cml_buf_1
x7  y6 yn6 y7  yn7  ir7  vdd   vss cml_buf_1
x8  y7 yn7 y8  yn8  ir8  vdd   vss cml_buf_1
x9  y8 yn8 y9  yn9  ir9  vdd   vss cml_buf_1
x10 y9 yn9 y10 yn10 ir10 vdd   vss cml_buf_1
x11 y10 yn10 y11 yn11 ir11 vdd11 vss cml_buf_1

.control
set num_threads=1

* four periods from 2.2 ns; A high before 9.2 ns and low before 10.2 ns, each settled
tran 2p 10.2n 0 2p
meas tran i_toggle avg i(vdd) from=2.2n to=10.2n
meas tran i_high   avg i(vdd) from=9.1n to=9.2n
meas tran i_low    avg i(vdd) from=10.1n to=10.2n
let supply_w  = -v(vdd)[0] * i_toggle
let static_w  = -v(vdd)[0] * (i_high + i_low) / 2

* bit time and input slew, read back from the driver
let v_mid = v(vdd)[0] - 0.155
let v_30  = v(vdd)[0] - 0.205
let v_70  = v(vdd)[0] - 0.105
meas tran bit_s  trig v(a0) val=$&v_mid rise=2 targ v(a0) val=$&v_mid fall=2
meas tran slew_s trig v(a0) val=$&v_30 rise=2 targ v(a0) val=$&v_70 rise=2
let bit_ps  = bit_s * 1e12
let slew_ps = slew_s * 1e12
print supply_w static_w bit_ps slew_ps
.endc
.end
