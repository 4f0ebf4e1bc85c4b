.include amplifier.spice
.include trim_dac.spice

.subckt core vdd vss inp inn out ibias ibias_dac code5 code4 code3 code2 code1 code0 half
xamp vdd vss inp inn out ibias trim_a trim_b amplifier
xdac vdd vss ibias_dac code5 code4 code3 code2 code1 code0 half trim_a trim_b trim_dac
.ends core
