* Schematic oscillator without the limiter: growth from a kick, then OTA clipping

* The corner supplies vcm, ictrl_min, ictrl_max and cload.
.csparam ictrl_lo = {ictrl_min}
.csparam ictrl_hi = {ictrl_max}

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Ib 0 nb {ictrl_max}
XB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}

X1 cm n2 n1 nb vdd 0 cuarel_ota1
X2 n1 cm n2 nb vdd 0 cuarel_ota2
X4 cm n1 n1 nb vdd 0 cuarel_ota4
XC n1 n2 0 mim_m3_w8p00_l8p00_2x8_d1
CL1 n1 0 {cload}
CL2 n2 0 {cload}

* KICK: 0.12 fC into node 1 leaves about 0.1 mV on C1; the amplitude source scales it
Vpulse pulse 0 pwl(0 0 0.1n 1 1.1n 1 1.2n 0)
Vkick kick 0 dc 0.12u
Bkick 0 n1 i = v(pulse)*v(kick)

* LOSS AT NODE 1, to the node's own operating voltage, open until it is sized
Rloss n1 nloss 1e12
Vloss nloss 0 dc 0.8

.control
save v(n1) v(n2)
let ictrl = vector(2)
let ictrl[0] = ictrl_lo
let ictrl[1] = ictrl_hi
* Expected periods set the run lengths; every step is 1/400 of a period.
let period = vector(2)
let period[0] = 40n
let period[1] = 8n
* Vectors made here live in the constant plot, so every analysis below can read them.
let point = 0
let current = 0
let stop = 0
let step = 0
let level1 = 0
let level2 = 0
let t0 = 0
let t1 = 0
let tq = 0
let tn = 0
let r = 0
let a0 = 0
let a1 = 0
let first = 0
let last = 0
let freq = 0
let lag = 0
let growth = 0
let sigma0 = 0
let sigma1 = 0
let trial = 0
let loss = 0
let resistance = 0
let cycles = 8
let alive = 0

foreach end lo hi
  let current = ictrl[point]
  let step = period[point]/400
  alter Ib dc = $&current
  alter Rloss resistance = 1e12
  alter Vkick dc = 0.12u
  let loss = 0
  op
  let level1 = v(n1)
  alter Vloss dc = $&level1

  * THREE LINEAR RUNS: no loss, a trial loss, and the loss that cancels the growth.
  * A run whose crossings are missing prints nothing, and the end's later runs are skipped.
  foreach run 1 2 3
    if $run = 1
      set name = grow
    end
    if $run = 2
      set name = trial
    end
    if $run = 3
      set name = b0
      alter Vkick dc = 2.4u
    end
    let stop = 16*period[point]
    tran $&step $&stop 0 $&step
    let level1 = v(n1)[0]
    let level2 = v(n2)[0]
    let t0 = -1
    let t1 = -1
    let tq = -1
    meas tran t0 when v(n1)=$&level1 rise=4
    meas tran t1 when v(n1)=$&level1 rise=12
    meas tran tq when v(n2)=$&level2 rise=1 td=$&t0
    let alive = 0
    if t0 > 0 & t1 > t0 & tq > t0
      let alive = 1
    end
    if alive = 0
      echo "osc: no oscillation in run $name at $end"
      break
    end
    let freq = cycles/(t1 - t0)
    let lag = (tq - t0)*freq*360 - 90
    let first = t0 + 1/freq
    let last = t1 - 1/freq
    meas tran a0 max v(n1) from=$&t0 to=$&first
    meas tran a1 max v(n1) from=$&last to=$&t1
    let growth = ((a1 - level1)/(a0 - level1))^(1/(cycles - 1))
    let r = freq/1e6
    echo "{$name}_f_mhz_$end = $&r"
    echo "{$name}_phi_deg_$end = $&lag"
    echo "{$name}_per_cycle_$end = $&growth"
    let r = (a1 - level1)*1e3
    echo "{$name}_end_mv_$end = $&r"
    let r = loss*1e6
    echo "{$name}_loss_us_$end = $&r"
    * The growth rate falls linearly with the loss: aim the next run at zero growth.
    if $run = 1
      let sigma0 = ln(growth)*freq
      let trial = 2*sigma0*1.2p
      let loss = trial
    else
      let sigma1 = ln(growth)*freq
      let loss = trial*sigma0/(sigma0 - sigma1)
    end
    let resistance = 1/loss
    alter Rloss resistance = $&resistance
  end

  * CLIPPED: no loss, 90 expected periods; frequency and amplitude of five cycles about their
  * own mean in the last 20 expected periods, which hold them down to half the expected frequency
  alter Rloss resistance = 1e12
  alter Vkick dc = 0.12u
  let stop = 90*period[point]
  tran $&step $&stop 0 $&step
  let t1 = stop - 20*period[point]
  meas tran level1 avg v(n1) from=$&t1 to=$&stop
  let t0 = -1
  let tn = -1
  meas tran t0 when v(n1)=$&level1 rise=1 td=$&t1
  meas tran tn when v(n1)=$&level1 rise=6 td=$&t1
  if t0 > 0 & tn > t0
    let r = 5/(tn - t0)/1e6
    echo "clip_f_mhz_$end = $&r"
    meas tran a0 pp v(n1) from=$&t1 to=$&stop
    meas tran a1 pp v(n2) from=$&t1 to=$&stop
    let r = a0*1e3
    echo "clip_amp1_mvpp_$end = $&r"
    let r = a1*1e3
    echo "clip_amp2_mvpp_$end = $&r"
  else
    echo "osc: no five clipped cycles at $end"
  end
  let point = point + 1
end
.endc
.end
