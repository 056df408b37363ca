* cuarel_taco quadrature: the phase error at both ends of the ICTRL range, one mismatch sample

* benches/taco_range.sp supplies the range, the frequencies expected at ss, the kicks and the
* bench load. signoff draws the sample's mismatch; the run holds it across both settings.
* ICTRL_min and then ICTRL_max each start from the .ic at VCM, with Ikick lifting OUTI by the
* tuning bench's kick for that end, and run quad_cycles of the expected period at a step of a
* hundredth of it; analysis/quad.py measures the last two windows of 5 cycles. Between the two
* settings only Ictrl and Ikick change, by alter, without a reset.
.csparam ictrl_lo = {ictrl_min/diode_ratio}
.csparam ictrl_hi = {ictrl_max/diode_ratio}
.csparam f_lo = {f_expect_lo}
.csparam f_hi = {f_expect_hi}
.csparam cycles = {quad_cycles}
.csparam kick_lo = {tuning_kick1}
.csparam kick_hi = {tuning_kick5}
.csparam kick_c = {tuning_kick_c}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ictrl 0 nic dc {ictrl_min/diode_ratio}
Vic nic ictrl 0
XDUT vdd 0 ictrl en outi outq cuarel_taco
CL1 outi 0 {cload}
CL2 outq 0 {cload}
Ikick 0 outi pulse(0 0 0 10p 10p 50p 1)
.ic v(outi)={vcm} v(outq)={vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outi) v(outq)
foreach setting 1 2
  if $setting = 1
    let current = ictrl_lo
    let period = 1/f_lo
    let kick_i = kick_lo*kick_c/60p
  else
    let current = ictrl_hi
    let period = 1/f_hi
    let kick_i = kick_hi*kick_c/60p
  end
  let tstep = period/100
  let tstop = cycles*period
  alter @ikick[pulse] = [ 0 $&kick_i 0 10p 10p 50p 1 ]
  alter Ictrl dc = $&current
  tran $&tstep $&tstop 0 $&tstep
  wrdata quad_{$setting}.dat v(outi) v(outq)
  destroy all
end
echo quad_points = 2
.endc
.end
