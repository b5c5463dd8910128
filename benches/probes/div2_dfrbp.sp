* divide-by-two of the kit's sg13g2_dfrbp_1, highest clock frequency
* ==============================================================================
* div2_dfrbp.sp : kit flip-flop divider, toggle test and bisection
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
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock, rail-to-rail sine starting at its peak
vclk clk 0 sin({vdd / 2} {vdd / 2} {f_clk} 0 0 90)

* reset released after the first period
vrst rb 0 pwl(0 0 {1 / f_clk} 0 {1.1 / f_clk} {vdd})

* Q_N fed back to D
x1 sq sqn clk sqn rb vdd vss sg13g2_dfrbp_1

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
  linearize v(sq) v(sqn) v(vdd)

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

  * least swing of Q and Q_N, rail to rail
  let swing_q  = vecmax(v(sq)) - vecmin(v(sq))
  let swing_qn = vecmax(v(sqn)) - vecmin(v(sqn))
  let swing    = min(swing_q, swing_qn)

  * verdict
  let ok  = (abs(count - 8) lt 0.5) * (spacing le 0.1) * (swing ge 0.8 * vecmax(v(vdd)))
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
