.subckt mirror_nlvt_w1p00_l0p50_nf4_b1_d1 IN D0 S B
XDUMMY_1 S S S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XD0_1 D0 IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XD0_2 D0 IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XIN_1 IN IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XIN_2 IN IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XIN_3 IN IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XIN_4 IN IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XD0_3 D0 IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XD0_4 D0 IN S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XDUMMY_2 S S S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.ends
