* Limiter candidate of the probe (doc/limiter.md): a dead zone from current comparison at the
* pair's drains, with the kit's devices in the sizes of the planned primitives
.subckt cuarel_limiter IN VCM NB VDD VSS

* PAIR and its tail of 32 OTA tail units
XPA D1 IN T VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=0.35 m=4
XPB D2 VCM T VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=0.35 m=4
XTAIL T NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 m=128

* REFERENCE: 24 units, 0.75 of the tail, into each drain
XREF PB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 m=96
XPBD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=8
XPS1 D1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=8
XPS2 D2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=8

* RECTIFIERS: a drain's diode conducts only the current beyond the reference
XRD1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 m=4
XRO1 Y D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 m=64
XRD2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 m=4
XRO2 IN D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 m=64
XND Y Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.18 m=4
XNO IN Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.18 m=4
.ends
