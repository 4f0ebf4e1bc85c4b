.subckt cal_switch vss gate a b
* 1u keeps the pole against the 0.3 pF pair gate above 100 MHz at ss_1p08V_m40C and 0.35 V
* while the charge dumped on inn stays under 1 fC
xswitch a gate b vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cal_switch
