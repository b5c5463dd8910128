* sg13_lv_nmos drain current against V_GS at a fixed V_DS
* ==============================================================================
* vth_sweep.sp : transfer characteristic of one tail device
* ==============================================================================

* device and bias, set by the test
.param w_fit=10.8u l_fit=0.3u ng_fit=12 vds_fit=0.4

* gm/I_D is taken from 2 mV steps, so the default reltol of 1e-3 would leave
* it 0.5 /V noisy; the sweep is solved to 1e-7 instead.
.option reltol=1e-7

vdd vdd 0 {vdd}
vg  g   0 0
vd  d   0 {vds_fit}
xfit d g 0 0 sg13_lv_nmos w={w_fit} l={l_fit} ng={ng_fit}

.control
set num_threads=1

* supply and drain bias
op
let vsup = v(vdd)
let vds  = v(d)
print vsup vds

* gate swept to vdd in 2 mV steps
dc vg 0 $&vsup 2m
let ids = -i(vd)
let n   = length(ids)
let k   = 1
while k < n
  let vgs_k = v(g)[k]
  let id_k  = ids[k]
  set idx = $&k
  echo vgs_$idx = $&vgs_k
  echo id_$idx = $&id_k
  let k = k + 1
end
.endc
.end
