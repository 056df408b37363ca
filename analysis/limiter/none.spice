* No limiter, for the probe's reference runs
.subckt cuarel_limiter IN VCM NB VDD VSS
.ends
