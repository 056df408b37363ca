* cuarel_taco start-up: settling after the enable edge at both ends of the ICTRL range

* benches/taco_range.sp supplies the range, the frequencies expected at ss and the bench load.
* The run starts from the operating point with EN low, so OUTI is parked at VDD and OUTQ at VCM,
* and lasts at most the settling limit plus two windows of 10 cycles and two spare cycles.
* startup_first and startup_last choose the settings (both by default), as the view's check runs
* one.
*
* A setting ends early once both outputs have held: the peak-to-peak swing of each of the last
* startup_hold_windows windows of 10 expected periods lies within startup_hold of their
* largest. The check runs every two expected periods, by a stop and a resume of the transient.
* Three windows, not two, so that a single overshoot cannot hold: the window that holds its
* peak swings wider than one of the others. A slow drift (1.3 % a window at the cold ss
* crossing, run XS of doc/taco.md) never holds, so it runs the whole length and the post script
* judges it as before.
.csparam ictrl_lo = {ictrl_min/diode_ratio}
.csparam ictrl_hi = {ictrl_max/diode_ratio}
.csparam f_lo = {f_expect_lo}
.csparam f_hi = {f_expect_hi}
.csparam enable = {startup_enable}
.csparam settle_limit = {startup_limit}
.csparam first = {startup_first}
.csparam last = {startup_last}
.csparam hold = {startup_hold}
.csparam hold_windows = {startup_hold_windows}

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {startup_enable} 0 {startup_enable+1n} {vdd})
Ictrl 0 nic dc {ictrl_min/diode_ratio}
Vic nic ictrl 0
XDUT vdd 0 ictrl en outi outq cuarel_taco
CL1 outi 0 {cload}
CL2 outq 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let count = 0
foreach setting 1 2
  if $setting < first or $setting > last
    continue
  end
  let count = count + 1
  if $setting = 1
    let current = ictrl_lo
    let period = 1/f_lo
  else
    let current = ictrl_hi
    let period = 1/f_hi
  end
  let tstep = period/100
  let tstop = enable + settle_limit + 22*period
  let window = 10*period
  let interval = 2*period
  let check = enable + hold_windows*window
  alter Ictrl dc = $&current
  * delete all drops the save list too, and a transient without one saves every node of the
  * view, so the outputs are saved again before each transient. From the second setting on,
  * ngspice warns that the stop lies before the time where the last transient was left, and
  * keeps it for the new one.
  delete all
  save v(outi) v(outq)
  if check < tstop
    stop when time > $&check
  end
  tran $&tstep $&tstop 0 $&tstep

  * HOLD CHECK every two expected periods
  while check < tstop
    let now = time[length(time)-1]
    let spread = 0
    foreach output v(outi) v(outq)
      let largest = 0
      let least = 10
      let back = 0
      while back < hold_windows
        let inside = (time gt now - (back+1)*window) and (time le now - back*window)
        let swing = vecmax($output*inside - 10*(1 - inside)) - vecmin($output*inside + 10*(1 - inside))
        let largest = (swing gt largest) ? swing : largest
        let least = (swing lt least) ? swing : least
        let back = back + 1
      end
      * 1 nV keeps an output with no swing at all from a division by zero
      let share = (largest - least)/(largest + 1e-9)
      let spread = (share gt spread) ? share : spread
    end
    if spread <= hold
      break
    end
    let check = check + interval
    delete all
    if check < tstop
      stop when time > $&check
    end
    resume
  end
  delete all
  let end_us = time[length(time)-1]*1e6
  echo startup_end_us = $&end_us
  wrdata startup_{$&count}.dat v(outi) v(outq)
  destroy all
end
echo startup_points = $&count
let enable_ns = enable*1e9
echo startup_enable_ns = $&enable_ns
.endc
.end
