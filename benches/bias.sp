* cuarel_bias: VCM and NB at both ends of the ICTRL range, and the tails' bias with EN low

.csparam ictrl_lo = {ictrl_min/diode_ratio}
.csparam ictrl_hi = {ictrl_max/diode_ratio}
.csparam supply = {vdd}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ictrl 0 ictrl dc {ictrl_min/diode_ratio}
XB ictrl en nb vcm vdd 0 cuarel_bias

.control
set num_threads=1
foreach current $&ictrl_lo $&ictrl_hi
  alter Ictrl dc = $current
  alter Ven dc = $&supply
  op
  echo "vcm_v = $&v(vcm)"
  let r = v(nb)*1e3
  echo "nb_mv = $&r"
  let r = v(ictrl)*1e3
  echo "ictrl_mv = $&r"
  let r = -i(vdd)*1e6
  echo "idd_ua = $&r"
  alter Ven dc = 0
  op
  let r = v(nb)*1e3
  echo "nb_off_mv = $&r"
  let r = v(ictrl)*1e3
  echo "ictrl_off_mv = $&r"
  destroy all
end
.endc
.end
