* ICTRL that trims cuarel_taco to 80 MHz at each corner, the THD bench's start
* At tt, 26.7 uA, interpolated log-log between the tuning bench's points at 19 and 34 uA; run
* TH of doc/taco.md read 80.03 MHz there. At ss and ff, run TH read 80.09 and 80.35 MHz at
* 32.3 and 22.7 uA, and one step along the tuning bench's slope at that corner (0.771 and
* 0.837) gives the currents below.
.lib tt
.param thd_ictrl_start=26.7u
.endl tt

.lib ss
.param thd_ictrl_start=32.25u
.endl ss

.lib ff
.param thd_ictrl_start=22.58u
.endl ff
