* Node 1's DC level and the oscillator's frequency at each end of the range, for limiter_df
* From the tuning bench of run C12 of doc/taco.md (commit 6d83b3a, the circuit of today) on the
* view: the frequency of point 1 (ICTRL_min) and point 5 (ICTRL_max) as analysis/tuning.py
* reads them, and the DC level as the time average of v(outi) over the same last window of 10
* cycles between OUTI's rising crossings (analysis/waves.py's mean), to 0.1 mV. At ff the
* bench also drives 1.25 times the top frequency.
.lib tt
.param df_level_lo=0.8118 df_level_hi=0.8159 df_f_lo=21.732meg df_f_hi=153.185meg df_margin=0
.endl tt

.lib ss
.param df_level_lo=0.8030 df_level_hi=0.8038 df_f_lo=19.0165meg df_f_hi=128.297meg df_margin=0
.endl ss

.lib ff
.param df_level_lo=0.8206 df_level_hi=0.8270 df_f_lo=24.8863meg df_f_hi=177.323meg df_margin=1.25
.endl ff
