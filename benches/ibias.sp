* cml_ibias_4 outputs, each feeding a cml_buf_1 replica with A high
* ==============================================================================
* ibias.sp : IREF headroom, output error and spread
* ==============================================================================

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias cell, 50 uA sunk
ib ib 0 50u
xb ib io0 io1 io2 io3 vdd vss cml_ibias_4

* output sensing
vm0 io0 r0 0
vm1 io1 r1 0
vm2 io2 r2 0
vm3 io3 r3 0

* inputs, high at vdd - 0.03 V, the lowest legal high level
vhi hi 0 {vdd - 0.03}
vlo lo 0 {vdd - 0.33}

* fed buffers, A high
x0 hi lo y0 yn0 r0 vdd vss cml_buf_1
x1 hi lo y1 yn1 r1 vdd vss cml_buf_1
x2 hi lo y2 yn2 r2 vdd vss cml_buf_1
x3 hi lo y3 yn3 r3 vdd vss cml_buf_1

.control
set num_threads=1
op

* reference headroom
let iref_v = v(ib) - v(vss)
print iref_v

* outputs and fed replicas
let out0_ua = i(vm0) * 1e6
let out1_ua = i(vm1) * 1e6
let out2_ua = i(vm2) * 1e6
let out3_ua = i(vm3) * 1e6
let buf0_iref_v = v(r0)
let buf1_iref_v = v(r1)
let buf2_iref_v = v(r2)
let buf3_iref_v = v(r3)
print out0_ua out1_ua out2_ua out3_ua
print buf0_iref_v buf1_iref_v buf2_iref_v buf3_iref_v

* error and spread against 50 uA
let out_min       = min(min(out0_ua, out1_ua), min(out2_ua, out3_ua))
let out_max       = max(max(out0_ua, out1_ua), max(out2_ua, out3_ua))
let out_error_min = (out_min / 50 - 1) * 100
let out_error_max = (out_max / 50 - 1) * 100
let out_spread    = (out_max - out_min) / 50 * 100
print out_error_min out_error_max out_spread
.endc
.end
