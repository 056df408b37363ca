* cuarel_taco THD with ICTRL trimmed to 80 MHz

* benches/taco_range.sp supplies the search's target, tolerance, step count and first slope,
* and the run length; benches/thd_start.lib supplies each corner's start ICTRL. Each run
* starts from the .ic at VCM with OUTI kicked by half the expected amplitude, lasts thd_cycles
* periods of 80 MHz at a step of T/200, and measures OUTI's frequency over its last 12 target
* periods. Outside the tolerance, a secant step of log f against log ICTRL sets the next run's
* current (the committed slope on the first step). The last run's data is analysis/thd.py's.
.csparam f_target = {thd_f_target}
.csparam tolerance = {thd_tolerance}
.csparam steps = {thd_steps}
.csparam first_slope = {thd_slope}
.csparam cycles = {thd_cycles}
.csparam start = {thd_ictrl_start}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ictrl 0 nic dc {thd_ictrl_start}
Vic nic ictrl 0
XDUT vdd 0 ictrl en outi outq cuarel_taco
CL1 outi 0 {cload}
CL2 outq 0 {cload}
Ikick 0 outi pulse(0 {thd_kick*tuning_kick_c/60p} 0 10p 10p 50p 1)
.ic v(outi)={vcm} v(outq)={vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outi) v(outq)
let period = 1/f_target
let tstep = period/200
let tstop = cycles*period
let current = start
let previous_current = 0
let previous_f = 0
let f = 0
let slope = first_slope
let factor = 1
let run = 0
let searching = 1
while searching
  let run = run + 1
  alter Ictrl dc = $&current
  tran $&tstep $&tstop 0 $&tstep

  * OUTI'S FREQUENCY from its rising crossings of the middle of its swing
  let last = length(time) - 1
  let before = last - 1
  let wave = v(outi)
  let inside = time gt tstop - 12*period
  let top = vecmax(wave*inside - 10*(1 - inside))
  let bottom = vecmin(wave*inside + 10*(1 - inside))
  let level = (top + bottom)/2
  let v0 = wave[0,$&before]
  let v1 = wave[1,$&last]
  let t0 = time[0,$&before]
  let t1 = time[1,$&last]
  let rises = (v0 lt level) and (v1 ge level) and (t0 gt tstop - 12*period)
  let slope_v = v1 - v0 + (v1 eq v0)
  let crossing = t0 + (level - v0)/slope_v*(t1 - t0)
  let count = mean(rises)*length(rises)
  let earliest = vecmin(crossing*rises + (1 - rises))
  let latest = vecmax(crossing*rises)
  let f = 0
  if count ge 3 and top - bottom gt 0.02
    let f = (count - 1)/(latest - earliest)
  end

  let ictrl_ua = current*1e6
  let f_mhz = f/1e6
  echo thd_run $&run: ICTRL $&ictrl_ua uA at $&f_mhz MHz
  wrdata thd_{$&run}.dat v(outi) v(outq)

  * SECANT STEP
  let searching = 0
  if f gt 0 and abs(f/f_target - 1) gt tolerance and run le steps
    let searching = 1
    let slope = first_slope
    if run gt 1
      let slope = ln(f/previous_f)/ln(current/previous_current)
    end
    * A slope far from the tuning bench's 0.77 to 0.84 (a change lost in the window's noise)
    * falls back to the committed one, and one step moves ICTRL by at most a factor 2.
    let slope = (slope lt 0.3 or slope gt 2) ? first_slope : slope
    let factor = (f_target/f)^(1/slope)
    let factor = (factor gt 2) ? 2 : ((factor lt 0.5) ? 0.5 : factor)
    let previous_current = current
    let previous_f = f
    let current = current*factor
  end
  destroy all
end
echo thd_runs = $&run
.endc
.end
