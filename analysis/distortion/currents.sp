* Currents into cuarel_taco's two nodes, element by element, on the oscillator's own waveforms

* analysis/distortion/currents.sh writes the header, the cells and the sources of OUTI and OUTQ:
* either the record of a THD run, so that each OTA, the limiter and the park switches see the
* node voltages of the trimmed oscillator, or pure sines of that record's fundamentals and DC
* levels. The current of each element into its node is measured through its own 0 V source.
* The bias block sets NB and VCM at the run's ICTRL. The top cell's wiring is not in these
* cells.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ictrl 0 ictrl dc {ictrl}
XB ictrl en nb vcm vdd 0 cuarel_bias

* NODE 1
Vota1 outi ota1 0
XOTA1 vcm outq ota1 nb vdd 0 cuarel_ota1
Vota4 outi ota4 0
XOTA4 vcm outi ota4 nb vdd 0 cuarel_ota4
Vlimiter outi limiter 0
XLIMITER limiter vcm nb vdd 0 cuarel_limiter
Vpark1 outi park1 0
XPARK1_1 park1 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPARK1_2 park1 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPARK1_3 park1 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPARK1_4 park1 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15

* NODE 2
Vota2 outq ota2 0
XOTA2 outi vcm ota2 nb vdd 0 cuarel_ota2
Vpark2 outq park2 0
XPARK2_1 park2 en vcm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPARK2_2 park2 en vcm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPARK2_3 park2 en vcm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPARK2_4 park2 en vcm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15

.csparam stop = {record_end}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outi) v(outq) v(vcm) i(vota1) i(vota4) i(vlimiter) i(vpark1) i(vota2) i(vpark2)
let tstep = 1/80e6/200
tran $&tstep $&stop 0 $&tstep
wrdata currents.dat v(outi) v(outq) v(vcm) i(vota1) i(vota4) i(vlimiter) i(vpark1) i(vota2) i(vpark2)
.endc
.end
