* cml_buf_1 sizing study at schematic level
* ==============================================================================
* buf_sizing.sp : buffer pair, tail and wiring sizes
* ==============================================================================

* ------------------------------------------------------------------------------
* Sizes
* ------------------------------------------------------------------------------
.param w_pair  = 2.1u
.param ng_pair = 4
.param w_tail  = 10.8u
.param l_tail  = 0.5u
.param ng_tail = 12
.param l_load  = 5.565u
.param c_wire  = 0.8f
.param c_route = 2f
.param hi_drop = 0.03
.param in_sw   = 0.30

* ------------------------------------------------------------------------------
* Buffer with wiring on every node
* ------------------------------------------------------------------------------
.subckt buf a an y yn iref vdd vss
xm1 yn   a    tail vss sg13_lv_nmos w={w_pair} l=0.13u    ng={ng_pair}
xm2 y    an   tail vss sg13_lv_nmos w={w_pair} l=0.13u    ng={ng_pair}
xt1 tail iref vss  vss sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}
xt2 tail iref vss  vss sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}
xr0 iref iref vss  vss sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}
xr1 yn   vdd  vdd  rppd w=0.5u l={l_load}
xr2 y    vdd  vdd  rppd w=0.5u l={l_load}
cy  y    vss  {c_wire}
cyn yn   vss  {c_wire}
ct  tail vss  {c_wire}
.ends

* ------------------------------------------------------------------------------
* Delay chain, fanout of one
* ------------------------------------------------------------------------------

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u
ir2 vdd ir2 50u
ir3 vdd ir3 50u

* driver, device under test, load
va  a  0 pulse({vdd - 0.3} {vdd} 100p 20p 20p 480p 1n)
van an 0 pulse({vdd} {vdd - 0.3} 100p 20p 20p 480p 1n)
x1 a  an  b  bn  ir1 vdd vss buf
x2 b  bn  c  cn  ir2 vdd vss buf
x3 c  cn  d  dn  ir3 vdd vss buf

* route wiring
cw1 c  0 {c_route}
cw2 cn 0 {c_route}

* ------------------------------------------------------------------------------
* Static cell, input high at vdd - hi_drop
* ------------------------------------------------------------------------------
vs  vs  0 {vdd}
irs vdd irs 50u
vsa  sa  0 {vdd - hi_drop}
vsan san 0 {vdd - hi_drop - in_sw}
xs sa san sy syn irs vs vss buf

.control
set num_threads=1

* delay, middle of three
tran 0.2p 1.2n
let din  = v(b) - v(bn)
let dout = v(c) - v(cn)
meas tran rise_s trig din val=0 rise=1 targ dout val=0 rise=1
meas tran fall_s trig din val=0 fall=1 targ dout val=0 fall=1
let delay_rise_ps = rise_s * 1e12
let delay_fall_ps = fall_s * 1e12
let delay_ps      = max(delay_rise_ps, delay_fall_ps)
print delay_rise_ps delay_fall_ps delay_ps

* static states: input high drop in V, input swing in V
foreach state 1 2 3 4
  if $state = 1
    alterparam hi_drop = 0.03
    alterparam in_sw   = 0.30
  end
  if $state = 2
    alterparam hi_drop = 0.06
    alterparam in_sw   = 0.30
  end
  if $state = 3
    alterparam hi_drop = 0.03
    alterparam in_sw   = 0.25
  end
  if $state = 4
    alterparam hi_drop = 0
    alterparam in_sw   = 0.30
  end
  reset
  op
  let tail_vds_$state  = v(xs.tail)
  let vdss_$state      = @n.xs.xt1.nsg13_lv_nmos[vdss]
  let margin_$state    = v(xs.tail) - @n.xs.xt1.nsg13_lv_nmos[vdss]
  let tail_ua_$state   = -i(vs) * 1e6
  let tail_pc_$state  = (-i(vs) / 100e-6 - 1) * 100
  let high_drop_$state = v(vdd) - max(v(sy), v(syn))
  let low_drop_$state  = v(vdd) - min(v(sy), v(syn))
  let swing_$state     = abs(v(sy) - v(syn))
  print tail_vds_$state vdss_$state margin_$state tail_ua_$state tail_pc_$state
  print high_drop_$state low_drop_$state swing_$state
end

* junction capacitance at the last state
let pair_cjd_ff = @n.xs.xm1.nsg13_lv_nmos[cjd] * 1e15
let pair_cjs_ff = @n.xs.xm1.nsg13_lv_nmos[cjs] * 1e15
let tail_cjd_ff = @n.xs.xt1.nsg13_lv_nmos[cjd] * 1e15
print pair_cjd_ff pair_cjs_ff tail_cjd_ff
.endc
.end
