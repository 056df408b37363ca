* cuarel_limiter I-V: current into IN against IN - VCM at both ends of the ICTRL range

* cuarel_bias supplies NB and VCM as in the oscillator. IN is driven from its own source
* around the VCM that the bias holds, so the sweep draws nothing from VCM. Each point of the
* sweep costs about a second on the RC extraction, so the step is 4 mV and the edges are
* interpolated between points.
.csparam ictrl_lo = {ictrl_min/diode_ratio}
.csparam ictrl_hi = {ictrl_max/diode_ratio}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ictrl 0 ictrl dc {ictrl_min/diode_ratio}
XB ictrl en nb vcm vdd 0 cuarel_bias
Vin in 0 {vcm}
XL in vcm nb vdd 0 cuarel_limiter

.control
set num_threads=1
let level = 0
let start = 0
let stop = 0
let beyond = 0.05
foreach current $&ictrl_lo $&ictrl_hi
  alter Ictrl dc = $current
  op
  let level = v(vcm)
  let start = level - 0.2
  let stop = level + 0.2
  dc Vin $&start $&stop 4m
  let current = -i(vin)
  let slope = deriv(current)
  meas dc in_low when current=-1u cross=LAST
  meas dc in_high when current=1u cross=1
  meas dc current_vcm find current at=$&level
  meas dc slope_vcm find slope at=$&level
  let probe_low = in_low - beyond
  let probe_high = in_high + beyond
  meas dc slope_low find slope at=$&probe_low
  meas dc slope_high find slope at=$&probe_high
  let r = abs(current_vcm)*1e9
  echo "leak_na = $&r"
  let r = abs(slope_vcm)*1e6
  echo "g_vcm_us = $&r"
  let r = (level - in_low)*1e3
  echo "dead_low_mv = $&r"
  let r = (in_high - level)*1e3
  echo "dead_high_mv = $&r"
  let r = slope_low*1e6
  echo "slope_us = $&r"
  let r = slope_high*1e6
  echo "slope_us = $&r"
  destroy all
end
.endc
.end
