* OTA small-signal figures for equation (4), at five points of the ICTRL range

* The corner (make study) or benches/taco_range.sp (signoff/taco.toml) supplies vcm, ictrl_min,
* ictrl_max, f_min, f_max, cload and the size of the bias diode.
.csparam ictrl_lo = {ictrl_min}
.csparam ictrl_hi = {ictrl_max}
.csparam f_lo = {f_min}
.csparam f_hi = {f_max}

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}

* BIAS: one diode per group, each as large as the OTA1 tail, so ICTRL is about the tail current
Ibn 0 nbn {ictrl_max}
XBN nbn nbn 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}
Ibh 0 nbh {ictrl_max}
XBH nbh nbh 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}
Ibs 0 nbs {ictrl_max}
XBS nbs nbs 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}

* FREE NETWORK: its operating point is where the held copy is biased
XN1 cm n2 n1 nbn vdd 0 cuarel_ota1
XN2 n1 cm n2 nbn vdd 0 cuarel_ota2
XN4 cm n1 n1 nbn vdd 0 cuarel_ota4
XNC n1 n2 0 mim_m3_w8p00_l8p00_2x8_d1
CN1 n1 0 {cload}
CN2 n2 0 {cload}

* HELD NETWORK: the admittance matrix of both nodes
Vh1 h1 0 dc 0.7 ac 1
Vh2 h2 0 dc 0.7 ac 0
XH1 cm h2 h1 nbh vdd 0 cuarel_ota1
XH2 h1 cm h2 nbh vdd 0 cuarel_ota2
XH4 cm h1 h1 nbh vdd 0 cuarel_ota4
XHC h1 h2 0 mim_m3_w8p00_l8p00_2x8_d1
CH1 h1 0 {cload}
CH2 h2 0 {cload}

* EACH OTA ALONE, driven at the input that swings in the oscillator, output held at VCM
Vd1 vd1 0 {vdd}
Vi1 i1 cm dc 0 ac 1
Vo1 o1 cm dc 0 ac 0
XS1 cm i1 o1 nbs vd1 0 cuarel_ota1
Vd2 vd2 0 {vdd}
Vi2 i2 cm dc 0 ac 1
Vo2 o2 cm dc 0 ac 0
XS2 i2 cm o2 nbs vd2 0 cuarel_ota2
Vd4 vd4 0 {vdd}
Vi4 i4 cm dc 0 ac 1
Vo4 o4 cm dc 0 ac 0
XS4 cm i4 o4 nbs vd4 0 cuarel_ota4

.control
* Five points, log-spaced in ICTRL from ICTRL_min (lo) to ICTRL_max (hi), each probed at a
* frequency log-spaced from f_min to f_max.
let point = 0
let ictrl_step = (ictrl_hi/ictrl_lo)^0.25
let f_step = (f_hi/f_lo)^0.25
* Vectors made here live in the constant plot, so every analysis below can read them.
let v1 = 0
let v2 = 0
let out1 = 0
let out2 = 0
let out4 = 0
let idd1 = 0
let idd2 = 0
let idd4 = 0
let y21_dc = 0
let y11_dc = 0
let t1_dc = 0
let t2_dc = 0
let t4_dc = 0
let omega = 0
let y21 = 0
let y11 = 0
let t1 = 0
let t2 = 0
let t4 = 0
let in1 = 0
let in2 = 0
let in4 = 0
let y12_dc = 0
let y22_dc = 0
let g1_dc = 0
let g2_dc = 0
let g4_dc = 0
let y12 = 0
let y22 = 0
let o1 = 0
let o2 = 0
let o4 = 0
let gm1 = 0
let gm2 = 0
let w1 = 0
let w2 = 0
let r = 0
let gm = 0
let current = 0
let probe = 0
foreach end lo p2 p3 p4 hi
  let current = ictrl_lo*ictrl_step^point
  let probe = f_lo*f_step^point
  alter Ibn dc = $&current
  alter Ibh dc = $&current
  alter Ibs dc = $&current

  * OPERATING POINT
  op
  let v1 = v(n1)
  let v2 = v(n2)
  let out1 = i(vo1)
  let out2 = i(vo2)
  let out4 = i(vo4)
  let idd1 = -i(vd1)
  let idd2 = -i(vd2)
  let idd4 = -i(vd4)
  alter Vh1 dc = $&v1
  alter Vh2 dc = $&v2

  * INPUTS DRIVEN: node 1 of the network, the swinging input of each OTA
  alter Vh1 acmag = 1
  alter Vh2 acmag = 0
  alter Vi1 acmag = 1
  alter Vi2 acmag = 1
  alter Vi4 acmag = 1
  alter Vo1 acmag = 0
  alter Vo2 acmag = 0
  alter Vo4 acmag = 0
  ac lin 1 1e3 1e3
  let y21_dc = -real(i(vh2))
  let y11_dc = -real(i(vh1))
  let t1_dc = real(i(vo1))
  let t2_dc = real(i(vo2))
  let t4_dc = real(i(vo4))
  ac lin 1 $&probe $&probe
  let omega = 2*pi*real(frequency)
  let y21 = -imag(i(vh2))
  let y11 = -imag(i(vh1))
  let t1 = imag(i(vo1))
  let t2 = imag(i(vo2))
  let t4 = imag(i(vo4))
  let in1 = -imag(i(vi1))
  let in2 = -imag(i(vi2))
  let in4 = -imag(i(vi4))

  * OUTPUTS DRIVEN: node 2 of the network, the output of each OTA
  alter Vh1 acmag = 0
  alter Vh2 acmag = 1
  alter Vi1 acmag = 0
  alter Vi2 acmag = 0
  alter Vi4 acmag = 0
  alter Vo1 acmag = 1
  alter Vo2 acmag = 1
  alter Vo4 acmag = 1
  ac lin 1 1e3 1e3
  let y12_dc = -real(i(vh1))
  let y22_dc = -real(i(vh2))
  let g1_dc = -real(i(vo1))
  let g2_dc = -real(i(vo2))
  let g4_dc = -real(i(vo4))
  ac lin 1 $&probe $&probe
  let y12 = -imag(i(vh1))
  let y22 = -imag(i(vh2))
  let o1 = -imag(i(vo1))
  let o2 = -imag(i(vo2))
  let o4 = -imag(i(vo4))

  * NETWORK, in the terms of equation (4)
  let gm1 = y12_dc
  let gm2 = -y21_dc
  let w1 = -omega*gm1/y12
  let w2 = omega*gm2/y21
  let r = gm1*1e6
  echo "net_gm1_us_$end = $&r"
  let r = gm2*1e6
  echo "net_gm2_us_$end = $&r"
  let r = w1/(2*pi)/1e6
  echo "net_w1_mhz_$end = $&r"
  let r = w2/(2*pi)/1e6
  echo "net_w2_mhz_$end = $&r"
  let r = y11_dc*1e6
  echo "net_loss1_us_$end = $&r"
  let r = y11/omega*1e15
  echo "net_c1eff_ff_$end = $&r"
  let r = y22_dc*1e6
  echo "net_g2_us_$end = $&r"
  let r = y22/omega*1e15
  echo "net_c2_ff_$end = $&r"
  let r = probe/1e6
  echo "probe_mhz_$end = $&r"
  let r = v1
  echo "node1_v_$end = $&r"
  let r = v2
  echo "node2_v_$end = $&r"

  * EACH OTA: OTA1 and OTA4 are driven at INN, OTA2 at INP
  let gm = -t1_dc
  let r = gm*1e6
  echo "ota1_gm_us_$end = $&r"
  let r = omega*gm/t1/(2*pi)/1e6
  echo "ota1_w_mhz_$end = $&r"
  let r = out1/gm*1e3
  echo "ota1_vos_mv_$end = $&r"
  let gm = t2_dc
  let r = gm*1e6
  echo "ota2_gm_us_$end = $&r"
  let r = -omega*gm/t2/(2*pi)/1e6
  echo "ota2_w_mhz_$end = $&r"
  let r = -out2/gm*1e3
  echo "ota2_vos_mv_$end = $&r"
  let gm = -t4_dc
  let r = gm*1e6
  echo "ota4_gm_us_$end = $&r"
  let r = omega*gm/t4/(2*pi)/1e6
  echo "ota4_w_mhz_$end = $&r"
  let r = out4/gm*1e3
  echo "ota4_vos_mv_$end = $&r"
  let r = g1_dc*1e6
  echo "ota1_g_us_$end = $&r"
  let r = g2_dc*1e6
  echo "ota2_g_us_$end = $&r"
  let r = g4_dc*1e6
  echo "ota4_g_us_$end = $&r"
  let r = o1/omega*1e15
  echo "ota1_cout_ff_$end = $&r"
  let r = o2/omega*1e15
  echo "ota2_cout_ff_$end = $&r"
  let r = o4/omega*1e15
  echo "ota4_cout_ff_$end = $&r"
  let r = in1/omega*1e15
  echo "ota1_cin_ff_$end = $&r"
  let r = in2/omega*1e15
  echo "ota2_cin_ff_$end = $&r"
  let r = in4/omega*1e15
  echo "ota4_cin_ff_$end = $&r"
  let r = idd1*1e6
  echo "ota1_idd_ua_$end = $&r"
  let r = idd2*1e6
  echo "ota2_idd_ua_$end = $&r"
  let r = idd4*1e6
  echo "ota4_idd_ua_$end = $&r"
  let point = point + 1
end
.endc
.end
