* cml_buf_1 and cml_dlat_1 tails fed by cml_ibias_4, DC operating point
* ==============================================================================
* tail_op.sp : tail V_DS of the tail bench's cells by .op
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
xb ib r1 r2 r3 r4 vdd vss cml_ibias_4

* inputs, high at vdd - 0.03 V, the lowest legal high level
vhi hi 0 {vdd - 0.03}
vlo lo 0 {vdd - 0.33}

* buffers: A high in x1, A low in x2
x1 hi lo y1 yn1 r1 vdd1 vss cml_buf_1
x2 lo hi y2 yn2 r2 vdd2 vss cml_buf_1

* latches: x3 transparent with D high, x4 holding Q high
x3 hi lo hi lo q3 qn3 r3 vdd3 vss cml_dlat_1
x4 hi lo lo hi q4 qn4 r4 vdd4 vss cml_dlat_1
* x4 starts in its held state, Q_N one latch swing (0.36 V) below Q. With Q
* at exactly vdd the solve can land on the latch's balanced point.
.nodeset v(q4)={vdd - 0.01} v(qn4)={vdd - 0.36}

* bias start. Without it ngspice falls back to gmin stepping, which drops the
* nodeset above and can settle x4 at its balanced point.
.nodeset v(ib)=0.5 v(r1)=0.5 v(r2)=0.5 v(r3)=0.5 v(r4)=0.5

.control
set num_threads=1
op

* tail V_DS
let op_buf1_tail_vds  = v(x1.tail)
let op_buf2_tail_vds  = v(x2.tail)
let op_dlat1_tail_vds = v(x3.tail)
let op_dlat2_tail_vds = v(x4.tail)
print op_buf1_tail_vds op_buf2_tail_vds op_dlat1_tail_vds op_dlat2_tail_vds

* held state of x4
let op_dlat2_held_v = v(q4) - v(qn4)
print op_dlat2_held_v
.endc
.end
