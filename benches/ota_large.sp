* OTA2 driven by a large sine: describing-function gm and harmonics of the output current

* The corner supplies vcm, ictrl_min, ictrl_max, f_min and f_max.
.csparam ictrl_lo = {ictrl_min}
.csparam ictrl_hi = {ictrl_max}
.csparam f_lo = {f_min}
.csparam f_hi = {f_max}

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Ib 0 nb {ictrl_max}
XB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}

* INP swings about VCM, OUT is held at VCM
Vin in cm dc 0 sin(0 1m 40e6)
Vo out cm dc 0
X2 in cm out nb vdd 0 cuarel_ota2

.control
set specwindow = none
save i(vo)
let ictrl = vector(2)
let ictrl[0] = ictrl_lo
let ictrl[1] = ictrl_hi
let fprobe = vector(2)
let fprobe[0] = f_lo
let fprobe[1] = f_hi
* Peak input amplitudes in volts: a small-signal reference, then 150, 200, 300 and 400 mVpp.
let amplitude = vector(5)
let amplitude[0] = 0.001
let amplitude[1] = 0.075
let amplitude[2] = 0.1
let amplitude[3] = 0.15
let amplitude[4] = 0.2
* Vectors made here live in the constant plot, so every analysis below can read them.
let point = 0
let index = 0
let current = 0
let probe = 0
let period = 0
let start = 0
let stop = 0
let step = 0
let peak = 0
let reference = 0
let first = 0
let r = 0
let cycles = 8

foreach end lo hi
  let current = ictrl[point]
  let probe = fprobe[point]
  let period = 1/probe
  let start = 4*period
  let step = period/256
  * 2048 points exactly: the fft takes no padding, so bins fall on whole harmonics
  let stop = start + cycles*period - step
  alter Ib dc = $&current
  let index = 0
  foreach level 0 150 200 300 400
    let peak = amplitude[index]
    alter @Vin[sin] = [ 0 $&peak $&probe ]
    tran $&step $&stop $&start $&step
    linearize i(vo)
    fft i(vo)
    * With a whole number of cycles in the window, harmonic n sits in bin n x cycles.
    let first = mag(i(vo))[cycles]
    if index = 0
      let reference = first/peak
    else
      let r = first/peak/reference
      echo "df_{$level}mvpp_$end = $&r"
      let r = mag(i(vo))[2*cycles]/first*100
      echo "hd2_pct_{$level}mvpp_$end = $&r"
      let r = mag(i(vo))[3*cycles]/first*100
      echo "hd3_pct_{$level}mvpp_$end = $&r"
    end
    let index = index + 1
  end
  let point = point + 1
end
.endc
.end
