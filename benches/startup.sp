* cuarel_taco start-up: settling after the enable edge at both ends of the ICTRL range

* benches/taco_range.sp supplies the range, the frequencies expected at ss and the bench load.
* The run starts from the operating point with EN low, so OUTI is parked at VDD and OUTQ at VCM,
* and lasts the settling limit plus two windows of 10 cycles and two spare cycles. startup_first
* and startup_last choose the settings (both by default), as the view's check runs one.
.csparam ictrl_lo = {ictrl_min/diode_ratio}
.csparam ictrl_hi = {ictrl_max/diode_ratio}
.csparam f_lo = {f_expect_lo}
.csparam f_hi = {f_expect_hi}
.csparam enable = {startup_enable}
.csparam settle_limit = {startup_limit}
.csparam first = {startup_first}
.csparam last = {startup_last}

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
save v(outi) v(outq)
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
  alter Ictrl dc = $&current
  tran $&tstep $&tstop 0 $&tstep
  wrdata startup_{$&count}.dat v(outi) v(outq)
  destroy all
end
echo startup_points = $&count
let enable_ns = enable*1e9
echo startup_enable_ns = $&enable_ns
.endc
.end
