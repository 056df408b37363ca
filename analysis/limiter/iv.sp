* Limiter probe: current into IN against IN - VCM
.include header.sp
.include /ROOT/benches/taco_range.sp
.include /ROOT/analysis/limiter/cuarel_limiter.spice
.csparam vcm_level = {vcm}
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Ictrl 0 nb dc ICTRL
XB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}
Vin in 0 {vcm}
XL in cm nb vdd 0 cuarel_limiter
.control
set num_threads=1
dc Vin 0.51 1.11 0.002
let current = -i(vin)
meas dc vin_low when current=-1u cross=LAST
meas dc vin_high when current=1u cross=1
meas dc current_vcm find current at=$&vcm_level
let edge_low = (vin_low - vcm_level)*1000
let edge_high = (vin_high - vcm_level)*1000
let leak = current_vcm*1e9
print edge_low edge_high leak
.endc
.end
