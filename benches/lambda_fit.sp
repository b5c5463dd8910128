* sg13_lv_nmos drain current against V_DS at a fixed V_GS
* ==============================================================================
* lambda_fit.sp : output characteristic of one tail device
* ==============================================================================

* device and bias, set by the test
.param w_fit=3.6u l_fit=0.5u ng_fit=4 vgs_fit=0.5

vg g 0 {vgs_fit}
vd d 0 {vdd}
xfit d g 0 0 sg13_lv_nmos w={w_fit} l={l_fit} ng={ng_fit}

.control
set num_threads=1

* saturation voltage at vdd
op
let vsup  = v(d)
let vdsat = @n.xfit.nsg13_lv_nmos[vdss]
print vsup vdsat

* sweep to vdd, 40 steps
let vstep = vsup / 40
dc vd 0 $&vsup $&vstep
let ids = -i(vd)
let n   = length(v(d))
let k   = 1
while k < n
  let vds = v(d)[k]
  let id  = ids[k]
  set idx = $&k
  echo vds_$idx = $&vds
  echo id_$idx = $&id
  let k = k + 1
end
.endc
.end
