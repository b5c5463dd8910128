* divide-by-two of two extracted cml_dlat_1, highest clock frequency
* ==============================================================================
* div2.sp : divider toggle test and clock frequency bisection
* ==============================================================================

* ------------------------------------------------------------------------------
* Clock frequency
* ------------------------------------------------------------------------------
* f_single above zero tests that one frequency alone and prints no fmax_ghz
.param f_clk=1g
.param f_single=0
.csparam f_single = {f_single}

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ir1 vdd ir1 50u
ir2 vdd ir2 50u

* clock, 0.25 V peak to peak between vdd - 0.28 V and vdd - 0.03 V
* phase 90 starts CK at its peak, with the master transparent
vck  ck  0 sin({vdd - 0.155}  0.125 {f_clk} 0 0 90)
vckn ckn 0 sin({vdd - 0.155} -0.125 {f_clk} 0 0 90)

* master on CK, slave on CK_N, slave output fed back inverted
xm sqn sq  ck  ckn mq mqn ir1 vdd vss cml_dlat_1
xs mq  mqn ckn ck  sq sqn ir2 vdd vss cml_dlat_1

* The divider has no reset. The operating point is solved with these nodes
* held in the state that CK high keeps (master following the fed-back slave).
.ic v(mq)={vdd} v(mqn)={vdd - 0.3} v(sq)={vdd - 0.3} v(sqn)={vdd}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Search plan
* ------------------------------------------------------------------------------
* Step 0 tests 1 GHz. Steps 1 to 8 bisect on a log scale, so the bracket
* ends 1.5 % apart at any fmax; a linear split would leave 0.15 GHz.
set f_low  = 1e9
set f_high = 40e9
set steps  = 9
set single = 0
if f_single gt 0
  set steps  = 1
  set single = 1
end
set step   = 0
set low_ok = 1

dowhile $step lt $steps
  * frequency of this step
  if $single eq 1
    let f = f_single
    set tag = single
  else
    let f = sqrt($f_low * $f_high)
    if $step eq 0
      let f = $f_low
    end
    set tag = step$step
  end
  set f_now = "$&f"
  alterparam f_clk = $f_now
  reset

  * 40 periods, the last 16 kept, period / 100 step and maximum step
  let per   = 1 / $f_now
  let tstep = per / 100
  let tstop = 40 * per
  let tkeep = 24 * per
  tran $&tstep $&tstop $&tkeep $&tstep
  linearize v(sq) v(sqn)

  * rising zero crossings of Q - Q_N
  let per    = 1 / $f_now
  let vd     = v(sq) - v(sqn)
  let npt    = length(vd)
  let before = vd[0, npt - 2]
  let after  = vd[1, npt - 1]
  let rising = (before lt 0) * (after ge 0)
  let count  = mean(rising) * length(rising)

  * greatest departure of a crossing interval from two periods
  let spacing = 1
  if abs(count - 8) lt 0.5
    let spacing = 0
    let last    = -1
    let k       = 0
    dowhile k lt npt - 1
      if rising[k] gt 0.5
        let cross = time[k] + (time[k + 1] - time[k]) * before[k] / (before[k] - after[k])
        if last ge 0
          let spacing = max(spacing, abs((cross - last) / (2 * per) - 1))
        end
        let last = cross
      end
      let k = k + 1
    end
  end

  * least single-ended swing of Q and Q_N
  let swing_q  = vecmax(v(sq)) - vecmin(v(sq))
  let swing_qn = vecmax(v(sqn)) - vecmin(v(sqn))
  let swing    = min(swing_q, swing_qn)

  * verdict
  let ok  = (abs(count - 8) lt 0.5) * (spacing le 0.1) * (swing ge 0.25)
  let ghz = f / 1e9
  echo "ghz_$tag = $&ghz"
  echo "rising_$tag = $&count"
  echo "spacing_$tag = $&spacing"
  echo "swing_$tag = $&swing"
  echo "pass_$tag = $&ok"

  * next bracket
  if $single eq 0
    if $step eq 0
      if ok lt 0.5
        set low_ok = 0
        set steps  = 0
      end
    else
      if ok gt 0.5
        set f_low = "$&f"
      else
        set f_high = "$&f"
      end
    end
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end

* ------------------------------------------------------------------------------
* Result
* ------------------------------------------------------------------------------
* A divider that fails at 1 GHz reports fmax_ghz = 0, below every row.
if $single eq 0
  let fmax_ghz      = $low_ok * $f_low / 1e9
  let fmax_fail_ghz = $f_high / 1e9
  print fmax_ghz fmax_fail_ghz
end
.endc
.end
