* cml_buf_1 capacitance on Y in the delay bench, pairs balanced
* ==============================================================================
* cap_y.sp : small-signal admittance at the middle buffer's output
* ==============================================================================

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u
ir2 vdd ir2 50u
ir3 vdd ir3 50u

* driver inputs at the crossing
va  a  0 {vdd - 0.15}
van an 0 {vdd - 0.15}
x1 a  an  b  bn  ir1 vdd vss cml_buf_1
x2 b  bn  c  cn  ir2 vdd vss cml_buf_1
x3 c  cn  d  dn  ir3 vdd vss cml_buf_1

* wiring
cw1 c  0 2f
cw2 cn 0 2f

* differential test current into Y and Y_N
iy  0 c  dc 0 ac 1
iyn 0 cn dc 0 ac 1 180

.control
set num_threads=1
op
let y_v  = v(c)
let yn_v = v(cn)
print y_v yn_v

* admittance from 100 MHz to 1 GHz. ngspice returns a single point for 'ac lin 2',
* so ten points are taken and the first and last are read.
ac lin 10 100meg 1g
let yy       = 1 / v(c)
let w        = 2 * pi * frequency
let c_y      = imag(yy) / w
let g_y      = real(yy)
let c_y_ff   = real(c_y[0]) * 1e15
let c_y1g_ff = real(c_y[9]) * 1e15
let r_y_ohm  = 1 / real(g_y[0])
print c_y_ff c_y1g_ff r_y_ohm
.endc
.end
