* hand-written: sizing study schematic of OTA4 (doc/sizing.md)
.subckt cuarel_ota4 INP INN OUT NB VDD VSS
XP D INP S VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.35 nf=4 ad=0.244 as=0.244 pd=1.16 ps=1.16
XN OUT INN S VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.35 nf=4 ad=0.244 as=0.244 pd=1.16 ps=1.16
XD D D VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=4 ad=0.29 as=0.29 pd=1.16 ps=1.16
XO OUT D VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=4 ad=0.29 as=0.29 pd=1.16 ps=1.16
XT S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 nf=1 ad=0.218 as=0.218 pd=0.29 ps=0.29
.ends
