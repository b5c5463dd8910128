* cml_buf_1 and cml_dlat_1 tails fed by cml_ibias_4, pairs fully switched
* ==============================================================================
* tail.sp : tail current, V_DS and saturation margin
* ==============================================================================

* supplies
vdd  vdd  0 {vdd}
vss  vss  0 0
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}

* bias cell, 50 uA sunk
ib ib 0 50u
xb ib io0 io1 io2 io3 vdd vss cml_ibias_4

* reference sensing
vm1 io0 r1 0
vm2 io1 r2 0
vm3 io2 r3 0
vm4 io3 r4 0

* inputs, high at vdd - 0.03 V, the lowest legal high level
vhi hi 0 {vdd - 0.03}
vlo lo 0 {vdd - 0.33}

* buffers: A high in x1, A low in x2
x1 hi lo y1 yn1 r1 vdd1 vss cml_buf_1
x2 lo hi y2 yn2 r2 vdd2 vss cml_buf_1

* latches: x3 transparent with D high, x4 holding
x3 hi lo hi lo q3 qn3 r3 vdd3 vss cml_dlat_1
x4 hi lo lo hi q4 qn4 r4 vdd4 vss cml_dlat_1
.ic v(q4)={vdd} v(qn4)={vdd - 0.3}

* tail sense devices
eg1 g1 0 r1 0 1
eg2 g2 0 r2 0 1
eg3 g3 0 r3 0 1
eg4 g4 0 r4 0 1
ed1 d1 0 x1.tail 0 1
ed2 d2 0 x2.tail 0 1
ed3 d3 0 x3.tail 0 1
ed4 d4 0 x4.tail 0 1
xsense1 d1 g1 0 0 sg13_lv_nmos w=9u    l=0.5u ng=10
xsense2 d2 g2 0 0 sg13_lv_nmos w=9u    l=0.5u ng=10
xsense3 d3 g3 0 0 sg13_lv_nmos w=10.8u l=0.3u ng=12
xsense4 d4 g4 0 0 sg13_lv_nmos w=10.8u l=0.3u ng=12

.control
set num_threads=1
save all @n.xsense1.nsg13_lv_nmos[vdss] @n.xsense2.nsg13_lv_nmos[vdss]
save @n.xsense3.nsg13_lv_nmos[vdss] @n.xsense4.nsg13_lv_nmos[vdss]
save @n.xsense3.nsg13_lv_nmos[vgt] @n.xsense4.nsg13_lv_nmos[vgt]

* settled state, the holding latch from its initial condition
tran 10p 4n
let k = length(time) - 1

* reference and tail currents
let buf1_iref_ua  = i(vm1)[k] * 1e6
let buf2_iref_ua  = i(vm2)[k] * 1e6
let dlat1_iref_ua = i(vm3)[k] * 1e6
let dlat2_iref_ua = i(vm4)[k] * 1e6
let buf1_tail_ua  = -i(vdd1)[k] * 1e6
let buf2_tail_ua  = -i(vdd2)[k] * 1e6
let dlat1_tail_ua = -i(vdd3)[k] * 1e6
let dlat2_tail_ua = -i(vdd4)[k] * 1e6
print buf1_iref_ua buf2_iref_ua dlat1_iref_ua dlat2_iref_ua
print buf1_tail_ua buf2_tail_ua dlat1_tail_ua dlat2_tail_ua

* errors against 100 uA
let buf1_error     = (buf1_tail_ua  / 100 - 1) * 100
let buf2_error     = (buf2_tail_ua  / 100 - 1) * 100
let dlat1_error    = (dlat1_tail_ua / 100 - 1) * 100
let dlat2_error    = (dlat2_tail_ua / 100 - 1) * 100
let buf_error_min  = min(buf1_error, buf2_error)
let buf_error_max  = max(buf1_error, buf2_error)
let dlat_error_min = min(dlat1_error, dlat2_error)
let dlat_error_max = max(dlat1_error, dlat2_error)
print buf_error_min buf_error_max dlat_error_min dlat_error_max

* replica and tail V_DS
let buf1_iref_v    = v(r1)[k]
let buf2_iref_v    = v(r2)[k]
let dlat1_iref_v   = v(r3)[k]
let dlat2_iref_v   = v(r4)[k]
let buf1_tail_vds  = v(x1.tail)[k]
let buf2_tail_vds  = v(x2.tail)[k]
let dlat1_tail_vds = v(x3.tail)[k]
let dlat2_tail_vds = v(x4.tail)[k]
print buf1_iref_v buf2_iref_v dlat1_iref_v dlat2_iref_v
print buf1_tail_vds buf2_tail_vds dlat1_tail_vds dlat2_tail_vds

* saturation margins
let buf1_vdsat       = @n.xsense1.nsg13_lv_nmos[vdss][k]
let buf2_vdsat       = @n.xsense2.nsg13_lv_nmos[vdss][k]
let dlat1_vdsat      = @n.xsense3.nsg13_lv_nmos[vdss][k]
let dlat2_vdsat      = @n.xsense4.nsg13_lv_nmos[vdss][k]
let buf1_sat_margin  = buf1_tail_vds - buf1_vdsat
let buf2_sat_margin  = buf2_tail_vds - buf2_vdsat
let dlat1_sat_margin = dlat1_tail_vds - dlat1_vdsat
let dlat2_sat_margin = dlat2_tail_vds - dlat2_vdsat
let buf_sat_margin   = min(buf1_sat_margin, buf2_sat_margin)
let dlat_sat_margin  = min(dlat1_sat_margin, dlat2_sat_margin)
let dlat1_tail_vgt   = @n.xsense3.nsg13_lv_nmos[vgt][k]
let dlat2_tail_vgt   = @n.xsense4.nsg13_lv_nmos[vgt][k]
let dlat_tail_vov    = max(dlat1_tail_vgt, dlat2_tail_vgt)
print buf1_sat_margin buf2_sat_margin dlat1_sat_margin dlat2_sat_margin
print buf_sat_margin dlat_sat_margin dlat1_tail_vgt dlat2_tail_vgt dlat_tail_vov

* held state of x4
let dlat2_held_v = v(q4)[k] - v(qn4)[k]
print dlat2_held_v
.endc
.end
