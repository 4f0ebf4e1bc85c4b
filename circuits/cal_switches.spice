.subckt cal_switches vdd vss fb_gate ref_gate out vref inn
* the calibration switches on inn: s_fb closes the follower, s_ref puts vref on inn during the search

* 1u keeps the pole against the 0.3 pF pair gate above 100 MHz at ss_1p08V_m40C and 0.35 V; the
* channel charge s_fb throws onto inn as it opens, 0.7 to 1.1 fC, is what the dummy takes back
xs_fb out fb_gate inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xs_ref vref ref_gate inn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as s_fb, so that either leaves inn with the same charge

* half of s_fb with drain and source on inn, on while s_fb is off: takes back the channel charge
* that s_fb throws onto inn when it opens
xinv_dummy fb_gate_n fb_gate vdd vss sg13g2_inv_1
xdummy inn fb_gate_n inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cal_switches
