.include amplifier.spice
.include trim_dac.spice

.subckt core vdd vss inp inn out ibias ibias_dac code5 code4 code3 code2 code1 code0 half pd pd_n
xamp vdd vss inp inn out ibias trim_a trim_b pd pd_n amplifier
xdac vdd vss ibias_dac code5 code4 code3 code2 code1 code0 half trim_a trim_b trim_dac

* dac reference off in power-down
xpd_dac ibias_dac pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends core
