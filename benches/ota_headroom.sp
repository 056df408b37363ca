* OTA headroom: vds - vdsat of every device over the swing, at both ends of the ICTRL range

* The corner supplies vcm, ictrl_min, ictrl_max, cload and amplitude (peak to peak).
.csparam ictrl_lo = {ictrl_min}
.csparam ictrl_hi = {ictrl_max}
.csparam vcm_set = {vcm}
.csparam swing = {amplitude/2}
.csparam supply = {vdd}

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Ib 0 nb {ictrl_max}
XB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}

* FREE NETWORK: its operating point centres every swing on the node's own voltage
XN1 cm n2 n1 nb vdd 0 cuarel_ota1
XN2 n1 cm n2 nb vdd 0 cuarel_ota2
XN4 cm n1 n1 nb vdd 0 cuarel_ota4
XNC n1 n2 0 mim_m3_w8p00_l8p00_2x8_d1
CN1 n1 0 {cload}
CN2 n2 0 {cload}
Vc1 c1 0 {vcm}
Vc2 c2 0 {vcm}

* SWING SOURCES: the swinging input of every OTA, and the held outputs
Vin sw 0 0
Vout osw 0 0

* OTA1: INN is v2, OUT is v1
E1 i1 c2 sw 0 1
Eo1 o1 c1 osw 0 1
XA1 cm i1 o1 nb vdd 0 cuarel_ota1

* OTA2: INP is v1, OUT is v2
E2 i2 c1 sw 0 1
Eo2 o2 c2 osw 0 1
XA2 i2 cm o2 nb vdd 0 cuarel_ota2

* OTA4: INN and OUT are both v1
E4 i4 c1 sw 0 1
XA4 cm i4 i4 nb vdd 0 cuarel_ota4

.control
save v(n1) v(n2)
save @m.xa1.xp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa1.xp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa1.xn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa1.xn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa1.xt.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa1.xt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa1.xd.msky130_fd_pr__pfet_01v8[vds] @m.xa1.xd.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xa1.xo.msky130_fd_pr__pfet_01v8[vds] @m.xa1.xo.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xa2.xp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa2.xp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa2.xn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa2.xn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa2.xt.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa2.xt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa2.xd.msky130_fd_pr__pfet_01v8[vds] @m.xa2.xd.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xa2.xo.msky130_fd_pr__pfet_01v8[vds] @m.xa2.xo.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xa4.xp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa4.xp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa4.xn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa4.xn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa4.xt.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa4.xt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xa4.xd.msky130_fd_pr__pfet_01v8[vds] @m.xa4.xd.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xa4.xo.msky130_fd_pr__pfet_01v8[vds] @m.xa4.xo.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xa2.xp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xa2.xn.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xa2.xd.msky130_fd_pr__pfet_01v8[vgs] @m.xa2.xo.msky130_fd_pr__pfet_01v8[vgs]
save @m.xa2.xo.msky130_fd_pr__pfet_01v8[vth]

* Vectors made here live in the constant plot, so every analysis below can read them.
let ictrl = vector(2)
let ictrl[0] = ictrl_lo
let ictrl[1] = ictrl_hi
let point = 0
let current = 0
let step = swing/20
let lowest = -swing
let worst = 0
let least = 0
let margin = 0
let vsg_full = 0
let vth_peak = 0
let vgs_full = 0
let vdsat_tail = 0
let vcm_old = 0
let vcm_forced = 0
let centre1 = 0
let centre2 = 0
let r = 0
set otas = ( 1 2 4 )
set nfets = ( xp xn xt )
set pfets = ( xd xo )

foreach end lo hi
  let current = ictrl[point]
  alter Ib dc = $&current
  alter Vcm dc = $&vcm_set
  op
  let centre1 = v(n1)
  let centre2 = v(n2)
  alter Vc1 dc = $&centre1
  alter Vc2 dc = $&centre2
  let r = centre1*1e3
  echo "v1_mv_$end = $&r"
  let r = centre2*1e3
  echo "v2_mv_$end = $&r"
  let worst = 1

  * INPUT SWEEP with the outputs at their centres, then OUTPUT SWEEP with the inputs there
  foreach sweep 1 2
    if $sweep = 1
      set sweepname = input
      alter Vout dc = 0
      dc Vin $&lowest $&swing $&step
    else
      set sweepname = output
      alter Vin dc = 0
      dc Vout $&lowest $&swing $&step
    end
    foreach ota $otas
      foreach device $nfets
        let margin = vecmin(@m.xa{$ota}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xa{$ota}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        let r = margin*1e3
        echo "margin_ota{$ota}_{$device}_{$sweepname}_mv_$end = $&r"
        if margin < worst
          let worst = margin
        end
      end
      foreach device $pfets
        let margin = vecmin(@m.xa{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xa{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
        let r = margin*1e3
        echo "margin_ota{$ota}_{$device}_{$sweepname}_mv_$end = $&r"
        if margin < worst
          let worst = margin
        end
      end
    end

    * THE THREE INEQUALITIES, OTA2 (its pair gate swings with v1)
    if $sweep = 1
      let last = length(@m.xa2.xd.msky130_fd_pr__pfet_01v8[vgs]) - 1
      let vsg_full = @m.xa2.xd.msky130_fd_pr__pfet_01v8[vgs][last]
      let vth_peak = @m.xa2.xp.msky130_fd_pr__nfet_01v8_lvt[vth][last]
      let vgs_full = @m.xa2.xn.msky130_fd_pr__nfet_01v8_lvt[vgs][0]
      let vdsat_tail = @m.xa2.xt.msky130_fd_pr__nfet_01v8_lvt[vdsat][0]
      let r = (supply - vsg_full - (centre1 + swing - vth_peak))*1e3
      echo "pair_margin_mv_$end = $&r"
      let r = (vcm_set - vgs_full - vdsat_tail)*1e3
      echo "tail_margin_mv_$end = $&r"
      let r = vsg_full*1e3
      echo "vsg_p_full_mv_$end = $&r"
      let r = vgs_full*1e3
      echo "vgs_n_full_mv_$end = $&r"
    else
      let last = length(@m.xa2.xo.msky130_fd_pr__pfet_01v8[vgs]) - 1
      let r = (supply - centre2 - swing - (@m.xa2.xo.msky130_fd_pr__pfet_01v8[vgs][last] - abs(@m.xa2.xo.msky130_fd_pr__pfet_01v8[vth][last])))*1e3
      echo "out_margin_mv_$end = $&r"
    end
  end
  let r = worst*1e3
  echo "margin_mv_$end = $&r"

  * CASE H1: the old first inequality took VCM = VGS_n + Vdsat_tail, while the old tail
  * margin, written for the trough of the swinging input, raised VCM by half the amplitude.
  let vcm_old = vgs_full + vdsat_tail
  let r = (supply - vsg_full - (vcm_old - vth_peak))*1e3
  echo "h1_old_form_mv_$end = $&r"
  let vcm_forced = vcm_old + swing
  let r = vcm_forced*1e3
  echo "h1_vcm_mv_$end = $&r"
  alter Vcm dc = $&vcm_forced
  op
  let centre1 = v(n1)
  let centre2 = v(n2)
  alter Vc1 dc = $&centre1
  alter Vc2 dc = $&centre2
  alter Vout dc = 0
  dc Vin $&lowest $&swing $&step
  let margin = vecmin(@m.xa2.xp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xa2.xp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let r = margin*1e3
  echo "h1_sweep_mv_$end = $&r"
  let point = point + 1
end
.endc
.end
