.include ../circuits/buffer.spice

* level through the receiver's source impedance
vlevel level 0 {vref}
rsrc level vref 20k
cpin vref vss 10p
cl out vss 50p

* buffer
xbuffer vdd vss vref out code5 code4 code3 code2 code1 code0 half fb_on ref_on strobe decision pd buffer

* logic in icarus
* the bridges load clk and rst_n with nothing, so the wire to the logic is drawn in; a node
* that only a kit cell's output touches stopped some runs at their first timepoints
xcw_clk clk vss cparasitic c=5f
xcw_rst rst_n vss cparasitic c=5f
ain [clk rst_n decision pd] [clk_d rst_n_d decision_d pd_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [clk_d rst_n_d decision_d pd_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d fb_on_d ref_on_d strobe_d done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/cosim/sar_logic.vvp"]

* the bridges stand for the logic's output drivers, which feed the buffer's kit cells
aout [code5_d code4_d code3_d code2_d code1_d code0_d half_d fb_on_d ref_on_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 half fb_on ref_on strobe done_logic] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xdone done done_logic vdd vss sg13g2_buf_1
xcw_done done vss cparasitic c=5f

