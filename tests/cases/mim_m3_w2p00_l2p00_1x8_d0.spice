.subckt mim_m3_w2p00_l2p00_1x8_d0 TA TB BOT
XA_1 TA BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XA_2 TA BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XA_3 TA BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XA_4 TA BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XB_1 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XB_2 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XB_3 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XB_4 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
