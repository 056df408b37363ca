* Limiter probe: the extracted OTAs and MiM array in the oscillator, with the limiter on node 1
.include header.sp
.include /ROOT/benches/taco_range.sp
.include cells.spice
.include /ROOT/analysis/limiter/LIMITER.spice
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Ictrl 0 nic dc ICTRL
Vic nic nb 0
XB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W={bias_w} L=0.5 nf={bias_nf} m={bias_m}
X1 cm outq outi nb vdd 0 cuarel_ota1
X2 outi cm outq nb vdd 0 cuarel_ota2
X4 cm outi outi nb vdd 0 cuarel_ota4
XC outi outq 0 mim_m3_w8p00_l8p00_2x8_d1
CL1 outi 0 {cload}
CL2 outq 0 {cload}
XL outi cm nb vdd 0 cuarel_limiter
.ic v(outi)=0.91 v(outq)=0.81
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outi) v(outq) i(vdd) i(vic)
tran 50p STOP 0 100p
wrdata tuning_1.dat v(outi) v(outq) i(vdd) i(vic)
echo tuning_points = 1
.endc
.end
