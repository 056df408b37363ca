* OTA headroom on the cells: vds - vdsat of every finger over the swing, at both ends of the
* ICTRL range. The fingers are listed by ngspice's show, since extraction renumbers them;
* analysis/headroom.py reads the lists.

* benches/taco_range.sp or the corner supplies vcm, ictrl_min, ictrl_max, cload, amplitude and the
* size of the bias diode.
.csparam ictrl_lo = {ictrl_min}
.csparam ictrl_hi = {ictrl_max}
.csparam swing = {amplitude/2}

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
* Vectors made here live in the constant plot, so every analysis below can read them.
let ictrl = vector(2)
let ictrl[0] = ictrl_lo
let ictrl[1] = ictrl_hi
let point = 0
let current = 0
let level = 0
let centre1 = 0
let centre2 = 0
let r = 0
foreach end lo hi
  let current = ictrl[point]
  alter Ib dc = $&current
  alter Vin dc = 0
  alter Vout dc = 0
  op
  let centre1 = v(n1)
  let centre2 = v(n2)
  alter Vc1 dc = $&centre1
  alter Vc2 dc = $&centre2
  let r = centre1*1e3
  echo "v1_mv_$end = $&r"
  let r = centre2*1e3
  echo "v2_mv_$end = $&r"

  * INPUT SWEEP with the outputs at their centres, then OUTPUT SWEEP with the inputs there
  foreach sweep 1 2
    if $sweep = 1
      set sweepname = input
    else
      set sweepname = output
    end
    foreach step -2 -1 0 1 2
      let level = $step*swing/2
      if $sweep = 1
        alter Vin dc = $&level
      else
        alter Vout dc = $&level
      end
      op
      echo "headroom point $end $sweepname $step"
      show m : vds vdsat vgs
    end
    alter Vin dc = 0
    alter Vout dc = 0
  end
  let point = point + 1
end
.endc
.end
