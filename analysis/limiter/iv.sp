* Limiter probe: current into IN against IN - VCM
.include header.sp
.include /ROOT/benches/taco_range.sp
.include /ROOT/analysis/limiter/cuarel_limiter.spice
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
let offset = v(in) - 0.81
meas dc edge_low_mv when current=-1u cross=LAST
meas dc edge_high_mv when current=1u cross=1
meas dc leak_na find current at=0.81
let edge_low = (edge_low_mv - 0.81)*1000
let edge_high = (edge_high_mv - 0.81)*1000
let leak = leak_na*1e9
print edge_low edge_high leak
.endc
.end
