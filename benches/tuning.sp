* cuarel_taco tuning: frequency, amplitude and quadrature at five points of the ICTRL range

* benches/taco_range.sp supplies the range, the frequencies expected at ss and the bench load.
* Each point runs a fixed count of cycles of its expected period at a step of a hundredth of
* it; analysis/tuning.py measures the last two windows of 10 cycles. tuning_first and
* tuning_last choose a run of the points (all five by default), as the view's check runs one.
.csparam ictrl_lo = {ictrl_min/diode_ratio}
.csparam ictrl_hi = {ictrl_max/diode_ratio}
.csparam f_lo = {f_expect_lo}
.csparam f_hi = {f_expect_hi}
.csparam cycles = {tuning_cycles}
.csparam kick_1 = {tuning_kick1}
.csparam kick_2 = {tuning_kick2}
.csparam kick_3 = {tuning_kick3}
.csparam kick_4 = {tuning_kick4}
.csparam kick_5 = {tuning_kick5}
.csparam first = {tuning_first}
.csparam last = {tuning_last}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ictrl 0 nic dc {ictrl_min/diode_ratio}
Vic nic ictrl 0
XDUT vdd 0 ictrl en outi outq cuarel_taco
CL1 outi 0 {cload}
CL2 outq 0 {cload}

* Every point starts near its final amplitude. Each transient restarts from the .ic at VCM, and
* Ikick then lifts OUTI by half the amplitude that benches/taco_range.sp expects there, with a
* 60 ps charge on the node's capacitance. Between points only Ictrl and Ikick change, by alter:
* a reset would read the deck and the models again (about 11 s).
.csparam kick_c = {tuning_kick_c}
Ikick 0 outi pulse(0 0 0 10p 10p 50p 1)
.ic v(outi)={vcm} v(outq)={vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outi) v(outq) i(vdd) i(vic)
let ictrl_step = (ictrl_hi/ictrl_lo)^0.25
let f_step = (f_hi/f_lo)^0.25
compose kicks values $&kick_1 $&kick_2 $&kick_3 $&kick_4 $&kick_5
let count = 0
foreach point 1 2 3 4 5
  if $point < first or $point > last
    continue
  end
  let count = count + 1
  let index = $point - 1
  let current = ictrl_lo*ictrl_step^index
  let kick_i = kicks[index]*kick_c/60p
  alter @ikick[pulse] = [ 0 $&kick_i 0 10p 10p 50p 1 ]
  let period = 1/(f_lo*f_step^index)
  let tstep = period/100
  let tstop = cycles*period
  alter Ictrl dc = $&current
  tran $&tstep $&tstop 0 $&tstep
  wrdata tuning_{$&count}.dat v(outi) v(outq) i(vdd) i(vic)
  destroy all
end
echo tuning_points = $&count
.endc
.end
