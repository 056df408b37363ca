* hand-written: sizing study schematic of OTA2 (doc/sizing.md)
.subckt cuarel_ota2 INP INN OUT NB VDD VSS
XP D INP S VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.35 nf=8 ad=4.35 as=4.35 pd=2.32 ps=2.32
XN OUT INN S VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.35 nf=8 ad=4.35 as=4.35 pd=2.32 ps=2.32
XD D D VDD VDD sky130_fd_pr__pfet_01v8 W=76 L=0.2 nf=16 ad=11.02 as=11.02 pd=4.64 ps=4.64
XO OUT D VDD VDD sky130_fd_pr__pfet_01v8 W=76 L=0.2 nf=16 ad=11.02 as=11.02 pd=4.64 ps=4.64
XT S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=64 ad=13.92 as=13.92 pd=18.56 ps=18.56
.ends
