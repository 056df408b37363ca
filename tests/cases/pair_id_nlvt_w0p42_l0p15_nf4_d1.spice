.subckt pair_id_nlvt_w0p42_l0p15_nf4_d1 DA DB GA GB S B
XD1 S S S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XA1 DA GA S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XA2 DA GA S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XB1 DB GB S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XB2 DB GB S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XB3 DB GB S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XB4 DB GB S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XA3 DA GA S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XA4 DA GA S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XD2 S S S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
