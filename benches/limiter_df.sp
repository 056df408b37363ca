* cuarel_limiter describing function: current into IN under a sine about node 1's DC level

* cuarel_bias supplies NB and VCM as in limiter_iv.sp. benches/limiter_df.lib supplies, for the
* run's corner, node 1's DC level and the oscillator's frequency at each end of the range, and
* df_margin, a multiple of the top frequency to drive as well at ICTRL_max (0 for none). At each
* end IN is driven about that level at 1 MHz, at the end's own frequency and at the margin's,
* with peaks of df_peak_first to df_peak_last times 25 mV. Each tone starts from its own
* operating point with the sine at zero phase and runs a fixed count of cycles at a step of
* T/200; analysis/limiter_df.py measures its last cycle and compares it with the one before.
.csparam ictrl_lo = {ictrl_min/diode_ratio}
.csparam ictrl_hi = {ictrl_max/diode_ratio}
.csparam level_lo = {df_level_lo}
.csparam level_hi = {df_level_hi}
.csparam f_lo = {df_f_lo}
.csparam f_hi = {df_f_hi}
.csparam margin = {df_margin}
.csparam cycles_slow = {df_cycles_slow}
.csparam cycles_fast = {df_cycles}
.csparam peak_first = {df_peak_first}
.csparam peak_last = {df_peak_last}
* 2 cycles at 1 MHz and 3 at the oscillator's frequencies (doc/limiter.md, run DS). A tone costs
* about a CPU-minute on the extraction, so the bench drives the row's 100 mV alone; peaks 1 to 6
* (25 to 150 mV) took 21 to 30 CPU-min a corner (run DF1).
.param df_cycles_slow=2 df_cycles=3 df_peak_first=4 df_peak_last=4

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ictrl 0 ictrl dc {ictrl_min/diode_ratio}
XB ictrl en nb vcm vdd 0 cuarel_bias
Vin in 0 dc {df_level_lo} sin({df_level_lo} 0 1meg)
XL in vcm nb vdd 0 cuarel_limiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) i(vin) v(vcm)
let tone = 0
let end = 0
let current = 0
let level = 0
let kinds = 0
let kind = 0
let f = 0
let cycles = 0
let index = 0
let amplitude = 0
let tstep = 0
let tstop = 0
let current_ua = 0
let f_mhz = 0
let a_mv = 0
while end lt 2
  let end = end + 1
  let current = (end eq 1) ? ictrl_lo : ictrl_hi
  let level = (end eq 1) ? level_lo : level_hi
  let kinds = (end eq 2 and margin gt 0) ? 3 : 2
  let current_ua = current*1e6
  alter Ictrl dc = $&current
  alter Vin dc = $&level
  alter @vin[sin] = [ $&level 0 1e6 ]
  op
  let vcm_level = v(vcm)
  echo "df_end $&end: ICTRL $&current_ua uA, level $&level V, VCM $&vcm_level V"
  destroy all

  let kind = 0
  while kind lt kinds
    let kind = kind + 1
    let f = 1e6
    let cycles = cycles_slow
    if kind eq 2
      let f = (end eq 1) ? f_lo : f_hi
      let cycles = cycles_fast
    end
    if kind eq 3
      let f = margin*f_hi
      let cycles = cycles_fast
    end
    let tstep = 1/f/200
    let tstop = cycles/f
    let f_mhz = f/1e6
    let index = peak_first - 1
    while index lt peak_last
      let index = index + 1
      let tone = tone + 1
      let amplitude = 0.025*index
      let a_mv = amplitude*1e3
      alter @vin[sin] = [ $&level $&amplitude $&f ]
      tran $&tstep $&tstop 0 $&tstep
      wrdata df_{$&tone}.dat v(in) i(vin)
      destroy all
      if kind eq 1
        echo "df_tone $&tone: end $&end, slow, $&f_mhz MHz, $&a_mv mV, $&cycles cycles"
      end
      if kind eq 2
        echo "df_tone $&tone: end $&end, own, $&f_mhz MHz, $&a_mv mV, $&cycles cycles"
      end
      if kind eq 3
        echo "df_tone $&tone: end $&end, margin, $&f_mhz MHz, $&a_mv mV, $&cycles cycles"
      end
    end
  end
end
echo "df_tones = $&tone"
.endc
.end
