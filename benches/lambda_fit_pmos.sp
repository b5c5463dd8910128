* sg13_lv_pmos drain current against V_SD at a fixed V_SG
* ==============================================================================
* lambda_fit_pmos.sp : output characteristic of one PMOS mirror device
* ==============================================================================

* device and bias, set by the test
.param w_fit=8u l_fit=0.5u ng_fit=4 vsg_fit=0.65

vs s 0 {vdd}
vg g 0 {vdd - vsg_fit}
vd d 0 0
xfit d g s s sg13_lv_pmos w={w_fit} l={l_fit} ng={ng_fit}

.control
set num_threads=1

* saturation voltage at V_SD = vdd
op
let vsup  = v(s)
let vdsat = @n.xfit.nsg13_lv_pmos[vdss]
print vsup vdsat

* drain swept from vdd down to 0, 40 steps
let vstep = vsup / 40
dc vd $&vsup 0 -$&vstep
let vsd = v(s) - v(d)
let ids = i(vd)
let n   = length(vsd)
let k   = 1
while k < n
  let vsd_k = vsd[k]
  let id_k  = ids[k]
  set idx = $&k
  echo vsd_$idx = $&vsd_k
  echo id_$idx = $&id_k
  let k = k + 1
end
.endc
.end
