* Operating range of cuarel_taco and the bias stand-in of the OTA benches
.param vcm=0.81 ictrl_min=24u ictrl_max=190u f_min=40meg f_max=120meg cload=20f amplitude=0.4
* One OTA1 tail: 64 units of 4 fingers of 0.42 / 0.5 um, each finger its own device as the
* layout extracts it. The kit shifts the threshold at a corner by the instance's own width,
* so one device of nf = 256 would not track the tail's fingers at ss and ff.
.param bias_w=0.42 bias_nf=1 bias_m=256
