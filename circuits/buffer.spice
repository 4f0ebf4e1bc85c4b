.include core.spice
.include bias.spice
.include cal_switches.spice
.include comparator.spice
.include nonoverlap.spice
.include wires.spice

.subckt buffer vdd vss vref out code5 code4 code3 code2 code1 code0 half fb_on ref_on strobe decision pd

* power-down
xpd_inv pd_n pd vdd vss sg13g2_inv_1

* bias and core
xbias vdd vss ibias ibias_dac pd pd_n bias
xcore vdd vss vref inn out ibias ibias_dac trim5 trim4 trim3 trim2 trim1 trim0 trim_half pd pd_n core

* logic to analog gates
xbuf5 trim5 code5 vdd vss sg13g2_buf_1
xbuf4 trim4 code4 vdd vss sg13g2_buf_1
xbuf3 trim3 code3 vdd vss sg13g2_buf_1
xbuf2 trim2 code2 vdd vss sg13g2_buf_1
xbuf1 trim1 code1 vdd vss sg13g2_buf_1
xbuf0 trim0 code0 vdd vss sg13g2_buf_1
xbufh trim_half half vdd vss sg13g2_buf_1
xbufs strobe_gate strobe vdd vss sg13g2_buf_1
xbufd decision latched vdd vss sg13g2_buf_1

* calibration switches
xnov vdd vss fb_on ref_on fb_gate ref_gate pd pd_n nonoverlap
xswitches vdd vss fb_gate ref_gate out vref inn cal_switches

* comparator, out against vref
xcomp vdd vss strobe_gate out vref latched pd comparator

* wires between the leaves
xwires vss inn vref out ibias ibias_dac fb_gate ref_gate wires

.ends buffer
