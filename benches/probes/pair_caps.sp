* CML input pair device capacitance and gate resistance against ng
* ==============================================================================
* pair_caps.sp : junction and gate figures of pair devices
* ==============================================================================

* ------------------------------------------------------------------------------
* Sizes
* ------------------------------------------------------------------------------
.param w_pair = 2.0u
.param v_tail = 0.40

* ------------------------------------------------------------------------------
* Devices mirrored from 50 uA replicas, drain at vdd - 0.15 V
* ------------------------------------------------------------------------------
vd  d  0 {vdd - 0.15}
vs  s  0 {v_tail}
ig1 0 g1 50u
ig2 0 g2 50u
ig3 0 g3 50u
ig4 0 g4 50u
ed1 e1 0 g1 0 1
ed2 e2 0 g2 0 1
ed3 e3 0 g3 0 1
ed4 e4 0 g4 0 1
xs1 g1 g1 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=1
xs2 g2 g2 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=2
xs3 g3 g3 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=3
xs4 g4 g4 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=4
xm1 d  e1 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=1
xm2 d  e2 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=2
xm3 d  e3 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=3
xm4 d  e4 s 0 sg13_lv_nmos w={w_pair} l=0.13u ng=4

.control
set num_threads=1
op
* ng = 1
let cjd_ff_ng1   = @n.xm1.nsg13_lv_nmos[cjd] * 1e15
let cjs_ff_ng1   = @n.xm1.nsg13_lv_nmos[cjs] * 1e15
let cgg_ff_ng1   = @n.xm1.nsg13_lv_nmos[cgg] * 1e15
let cgdol_ff_ng1 = @n.xm1.nsg13_lv_nmos[cgdol] * 1e15
let rg_ohm_ng1   = @n.xm1.nsg13_lv_nmos[rg]
let ad_um2_ng1   = @n.xm1.nsg13_lv_nmos[ad] * 1e12
let pd_um_ng1    = @n.xm1.nsg13_lv_nmos[pd] * 1e6
let ids_ua_ng1   = @n.xm1.nsg13_lv_nmos[ids] * 1e6
print cjd_ff_ng1 cjs_ff_ng1 cgg_ff_ng1 cgdol_ff_ng1
print rg_ohm_ng1 ad_um2_ng1 pd_um_ng1 ids_ua_ng1

* ng = 2
let cjd_ff_ng2   = @n.xm2.nsg13_lv_nmos[cjd] * 1e15
let cjs_ff_ng2   = @n.xm2.nsg13_lv_nmos[cjs] * 1e15
let cgg_ff_ng2   = @n.xm2.nsg13_lv_nmos[cgg] * 1e15
let cgdol_ff_ng2 = @n.xm2.nsg13_lv_nmos[cgdol] * 1e15
let rg_ohm_ng2   = @n.xm2.nsg13_lv_nmos[rg]
let ad_um2_ng2   = @n.xm2.nsg13_lv_nmos[ad] * 1e12
let pd_um_ng2    = @n.xm2.nsg13_lv_nmos[pd] * 1e6
let ids_ua_ng2   = @n.xm2.nsg13_lv_nmos[ids] * 1e6
print cjd_ff_ng2 cjs_ff_ng2 cgg_ff_ng2 cgdol_ff_ng2
print rg_ohm_ng2 ad_um2_ng2 pd_um_ng2 ids_ua_ng2

* ng = 3
let cjd_ff_ng3   = @n.xm3.nsg13_lv_nmos[cjd] * 1e15
let cjs_ff_ng3   = @n.xm3.nsg13_lv_nmos[cjs] * 1e15
let cgg_ff_ng3   = @n.xm3.nsg13_lv_nmos[cgg] * 1e15
let cgdol_ff_ng3 = @n.xm3.nsg13_lv_nmos[cgdol] * 1e15
let rg_ohm_ng3   = @n.xm3.nsg13_lv_nmos[rg]
let ad_um2_ng3   = @n.xm3.nsg13_lv_nmos[ad] * 1e12
let pd_um_ng3    = @n.xm3.nsg13_lv_nmos[pd] * 1e6
let ids_ua_ng3   = @n.xm3.nsg13_lv_nmos[ids] * 1e6
print cjd_ff_ng3 cjs_ff_ng3 cgg_ff_ng3 cgdol_ff_ng3
print rg_ohm_ng3 ad_um2_ng3 pd_um_ng3 ids_ua_ng3

* ng = 4
let cjd_ff_ng4   = @n.xm4.nsg13_lv_nmos[cjd] * 1e15
let cjs_ff_ng4   = @n.xm4.nsg13_lv_nmos[cjs] * 1e15
let cgg_ff_ng4   = @n.xm4.nsg13_lv_nmos[cgg] * 1e15
let cgdol_ff_ng4 = @n.xm4.nsg13_lv_nmos[cgdol] * 1e15
let rg_ohm_ng4   = @n.xm4.nsg13_lv_nmos[rg]
let ad_um2_ng4   = @n.xm4.nsg13_lv_nmos[ad] * 1e12
let pd_um_ng4    = @n.xm4.nsg13_lv_nmos[pd] * 1e6
let ids_ua_ng4   = @n.xm4.nsg13_lv_nmos[ids] * 1e6
print cjd_ff_ng4 cjs_ff_ng4 cgg_ff_ng4 cgdol_ff_ng4
print rg_ohm_ng4 ad_um2_ng4 pd_um_ng4 ids_ua_ng4
.endc
.end
