* Operating range of cuarel_taco and the bias stand-in of the OTA benches
* ICTRL_max is 240 uA, not the study's 190 uA: with the limiter holding about 200 mVpp the
* extracted oscillator ran at 119.9 MHz at ss on 190 uA (doc/limiter.md, run L).
.param vcm=0.81 ictrl_min=24u ictrl_max=240u f_min=40meg f_max=120meg cload=20f amplitude=0.4
* One OTA1 tail: 64 units of 4 fingers of 0.42 / 0.5 um, each finger its own device as the
* layout extracts it. The kit shifts the threshold at a corner by the instance's own width,
* so one device of nf = 256 would not track the tail's fingers at ss and ff.
.param bias_w=0.42 bias_nf=1 bias_m=256
* cuarel_bias's ICTRL diode is 16 tail units, a quarter of OTA1's tail, so the oscillator's own
* ICTRL runs from ictrl_min/4 to ictrl_max/4 (6 to 60 uA) for the same tail currents.
.param diode_ratio=4
* Frequencies at the ends of the range at ss, the slowest corner (doc/limiter.md, run L); the
* oscillator benches size their steps and run lengths from them.
.param f_expect_lo=20meg f_expect_hi=140meg
* 26 cycles a tuning point, each from its own kick. Cut short from 36 cycles, the view's runs
* at tt, ss and ff (run V of doc/taco.md) gave every point's frequency, amplitudes and phase
* error at 26 within 0.10 %, 0.09 % and 0.012 degree of their figures at 36. Before the kick,
* every point started from one fixed .ic, and at 26 cycles ss at 34 uA was still growing by
* 2.7 % between the two windows on the full extraction (run T2).
.param tuning_cycles=26 startup_enable=5n startup_limit=1u
* Half the amplitude of OUTI and OUTQ at the five points of the tuning bench, the mean of tt,
* ss and ff on the full extraction (doc/taco.md, run O), for each point's .ic
.param tuning_kick1=0.116 tuning_kick2=0.117 tuning_kick3=0.125 tuning_kick4=0.142 tuning_kick5=0.154
* OUTI's capacitance for the kick's charge: C1 between its 1033 fF at ff and 1328 fF at ss
* (doc/sizing.md) with the bench load
.param tuning_kick_c=1.2p
* The points of the tuning bench and the settings of the start-up bench that a run makes
.param tuning_first=1 tuning_last=5 startup_first=1 startup_last=2
* The start-up bench ends a setting once each output's swing has held within 0.5 % over three
* windows of 10 expected periods
.param startup_hold=0.005 startup_hold_windows=3
* 20 cycles a quad setting. The view's tuning runs cut short at each end of the range (run V
* of doc/taco.md): with windows ending at cycle 13, tt at ICTRL_min still rose more than 2 %
* between them and read dead; ending at 16 and 20, every end's phase error came within 0.023
* and 0.010 degree of its figure after 36 cycles.
.param quad_cycles=20
* THD bench: the search trims ICTRL to 80 MHz within 0.5 % in at most three secant steps of log
* f against log ICTRL, the first on the tuning bench's slope between its points at 19 and
* 34 uA (0.77 at ss to 0.84 at ff, run C12 of doc/taco.md). Each run lasts 30 periods from a
* kick of half 270 mVpp, so its last two windows of 10 cycles are both past the kick.
.param thd_f_target=80meg thd_tolerance=0.005 thd_steps=3 thd_slope=0.8 thd_cycles=30 thd_kick=0.135
