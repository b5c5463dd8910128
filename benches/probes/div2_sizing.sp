* divide-by-two of two cml_dlat_1 latches at schematic level
* ==============================================================================
* div2_sizing.sp : divider toggle test at one clock frequency
* ==============================================================================

* ------------------------------------------------------------------------------
* Sizes and clock
* ------------------------------------------------------------------------------
.param w_track  = 3.6u
.param ng_track = 6
.param w_hold   = 6.0u
.param ng_hold  = 10
.param w_clock  = 9u
.param ng_clock = 10
.param w_tail   = 10.8u
.param l_tail   = 0.3u
.param ng_tail  = 12
.param l_load   = 6.734u
.param c_out    = 3f
.param c_inner  = 1f
.param f_clk    = 4g
.param period   = {1 / f_clk}
.param ck_sw    = 0.30
.csparam f_clk = {f_clk}

* ------------------------------------------------------------------------------
* Latch with wiring, transparent while ck is high
* ------------------------------------------------------------------------------
.subckt dlat d dn ck ckn q qn iref vdd vss
xd1 qn   d    nt   vss sg13_lv_nmos w={w_track} l=0.13u    ng={ng_track}
xd2 q    dn   nt   vss sg13_lv_nmos w={w_track} l=0.13u    ng={ng_track}
xh1 qn   q    nh   vss sg13_lv_nmos w={w_hold}  l=0.13u    ng={ng_hold}
xh2 q    qn   nh   vss sg13_lv_nmos w={w_hold}  l=0.13u    ng={ng_hold}
xc1 nt   ck   tail vss sg13_lv_nmos w={w_clock} l=0.13u    ng={ng_clock}
xc2 nh   ckn  tail vss sg13_lv_nmos w={w_clock} l=0.13u    ng={ng_clock}
xt1 tail iref vss  vss sg13_lv_nmos w={w_tail}  l={l_tail} ng={ng_tail}
xt2 tail iref vss  vss sg13_lv_nmos w={w_tail}  l={l_tail} ng={ng_tail}
xr0 iref iref vss  vss sg13_lv_nmos w={w_tail}  l={l_tail} ng={ng_tail}
xr1 qn   vdd  vdd  rppd w=0.5u l={l_load}
xr2 q    vdd  vdd  rppd w=0.5u l={l_load}
cq  q    vss  {c_out}
cqn qn   vss  {c_out}
cnt nt   vss  {c_inner}
cnh nh   vss  {c_inner}
ct  tail vss  {c_inner}
.ends

* ------------------------------------------------------------------------------
* Divider: master on ck, slave on ck_n, slave output fed back inverted
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u
ir2 vdd ir2 50u

* ideal clock, edges of 20 % of the period
vck  ck  0 pulse({vdd - ck_sw} {vdd} 0 {0.2 * period} {0.2 * period} {0.3 * period} {period})
vckn ckn 0 pulse({vdd} {vdd - ck_sw} 0 {0.2 * period} {0.2 * period} {0.3 * period} {period})

xm sqn sq  ck  ckn mq mqn ir1 vdd vss dlat
xs mq  mqn ckn ck  sq sqn ir2 vdd vss dlat
.ic v(mq)={vdd} v(mqn)={vdd - 0.3}

.control
set num_threads=1

* 40 periods, the last 16 kept at a step of period / 200
let per   = 1 / f_clk
let tstep = per / 200
let tstop = 40 * per
let tkeep = 24 * per
tran $&tstep $&tstop $&tkeep $&tstep
linearize v(sq) v(sqn) v(mq) v(mqn)

* differential zero crossings of the slave output
let vd       = v(sq) - v(sqn)
let npt      = length(vd)
let before   = vd[0, npt - 2]
let after    = vd[1, npt - 1]
let product   = before * after
let flip      = (abs(product) - product) / (2 * abs(product) + 1e-30)
let crossings = mean(flip) * length(flip)

* crossing times by interpolation, spacing against one clock period
let spacing_dev = 1
let found = 0
if crossings <= 40
  let spacing_dev = 0
  let tprev = 0
  let k = 0
  dowhile k < npt - 1
    if flip[k] > 0.5
      let tcross = time[k] + (time[k + 1] - time[k]) * before[k] / (before[k] - after[k])
      if found > 0
        let spacing_dev = max(spacing_dev, abs((tcross - tprev) / per - 1))
      end
      let tprev = tcross
      let found = found + 1
    end
    let k = k + 1
  end
  if found < 2
    let spacing_dev = 1
  end
end

* single-ended swings over the kept periods
let swing_sq  = vecmax(v(sq))  - vecmin(v(sq))
let swing_sqn = vecmax(v(sqn)) - vecmin(v(sqn))
let swing_mq  = vecmax(v(mq))  - vecmin(v(mq))
let swing_mqn = vecmax(v(mqn)) - vecmin(v(mqn))
let swing_min = min(swing_sq, swing_sqn)
let toggle_ok = (found >= 15) * (found <= 17) * (spacing_dev <= 0.1) * (swing_min >= 0.25)
let f_clk_ghz = f_clk / 1e9
print f_clk_ghz crossings found spacing_dev swing_sq swing_sqn swing_mq swing_mqn swing_min toggle_ok
.endc
.end
