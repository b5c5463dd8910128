* latch tail V_dsat against width at 50 uA a device
* ==============================================================================
* vdsat_sweep.sp : model vdss and overdrive of L = 0.3 um tails
* ==============================================================================

* replica-fed devices at the latch tail's V_DS
vd d 0 0.33
i1 0 g1 50u
i2 0 g2 50u
i3 0 g3 50u
i4 0 g4 50u
i5 0 g5 50u
i6 0 g6 50u
xr1 g1 g1 0 0 sg13_lv_nmos w=3.6u  l=0.3u ng=4
xr2 g2 g2 0 0 sg13_lv_nmos w=7.2u  l=0.3u ng=8
xr3 g3 g3 0 0 sg13_lv_nmos w=10.8u l=0.3u ng=12
xr4 g4 g4 0 0 sg13_lv_nmos w=14.4u l=0.3u ng=16
xr5 g5 g5 0 0 sg13_lv_nmos w=21.6u l=0.3u ng=24
xr6 g6 g6 0 0 sg13_lv_nmos w=28.8u l=0.3u ng=32
xm1 d g1 0 0 sg13_lv_nmos w=3.6u  l=0.3u ng=4
xm2 d g2 0 0 sg13_lv_nmos w=7.2u  l=0.3u ng=8
xm3 d g3 0 0 sg13_lv_nmos w=10.8u l=0.3u ng=12
xm4 d g4 0 0 sg13_lv_nmos w=14.4u l=0.3u ng=16
xm5 d g5 0 0 sg13_lv_nmos w=21.6u l=0.3u ng=24
xm6 d g6 0 0 sg13_lv_nmos w=28.8u l=0.3u ng=32

.control
set num_threads=1
op
let vdss_w3u6  = @n.xm1.nsg13_lv_nmos[vdss]
let vdss_w7u2  = @n.xm2.nsg13_lv_nmos[vdss]
let vdss_w10u8 = @n.xm3.nsg13_lv_nmos[vdss]
let vdss_w14u4 = @n.xm4.nsg13_lv_nmos[vdss]
let vdss_w21u6 = @n.xm5.nsg13_lv_nmos[vdss]
let vdss_w28u8 = @n.xm6.nsg13_lv_nmos[vdss]
let vgt_w3u6   = @n.xm1.nsg13_lv_nmos[vgt]
let vgt_w10u8  = @n.xm3.nsg13_lv_nmos[vgt]
let vgt_w28u8  = @n.xm6.nsg13_lv_nmos[vgt]
print vdss_w3u6 vdss_w7u2 vdss_w10u8 vdss_w14u4 vdss_w21u6 vdss_w28u8
print vgt_w3u6 vgt_w10u8 vgt_w28u8
.endc
.end
