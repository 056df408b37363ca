.subckt cuarel_ota4 INP INN OUT NB VDD VSS
XTAIL1_DUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XTAIL1_DBASE_1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XTAIL1_DBASE_2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XTAIL1_DBASE_3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XTAIL1_DBASE_4 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XTAIL1_DUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XPAIR_D1 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_A1 D INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_A2 D INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_B1 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_B2 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_B3 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_B4 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_A3 D INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_A4 D INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPAIR_D2 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLOAD_DUMMY_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_D0_1 OUT D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_D0_2 OUT D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_IN_1 D D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_IN_2 D D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_IN_3 D D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_IN_4 D D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_D0_3 OUT D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_D0_4 OUT D VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
XLOAD_DUMMY_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18
.ends
