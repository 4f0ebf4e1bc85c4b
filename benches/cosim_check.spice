sar_logic co-simulation in ngspice with kit buffers at its pins

vdd vdd 0 {vdd}
vss vss 0 0

* stimulus through kit buffers
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk clk clk_source vdd vss sg13g2_buf_1
vrst rst_source 0 pwl(0 0 5.3u 0 5.302u {vdd})
xrst rst_n rst_source vdd vss sg13g2_buf_1

* decisions 0 1 1 0 0 1 sampled at 21.5, 29.5 ... 61.5 us give code 38
vdecision decision_source 0 pwl(0 0 25.5u 0 25.502u {vdd} 41.5u {vdd} 41.502u 0 57.5u 0 57.502u {vdd})
xdecision decision decision_source vdd vss sg13g2_buf_1

* pd held low
vpd pd 0 0

* logic in icarus
ain [clk rst_n decision pd] [clk_d rst_n_d decision_d pd_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [clk_d rst_n_d decision_d pd_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d fb_on_d ref_on_d strobe_d done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/cosim/sar_logic.vvp"]

aout [code5_d code4_d code3_d code2_d code1_d code0_d half_d fb_on_d ref_on_d strobe_d done_d]
+ [code5_a code4_a code3_a code2_a code1_a code0_a half_a fb_on_a ref_on_a strobe_a done_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output buffers as in the top level
xcode5 code5 code5_a vdd vss sg13g2_buf_1
xcode4 code4 code4_a vdd vss sg13g2_buf_1
xcode3 code3 code3_a vdd vss sg13g2_buf_1
xcode2 code2 code2_a vdd vss sg13g2_buf_1
xcode1 code1 code1_a vdd vss sg13g2_buf_1
xcode0 code0 code0_a vdd vss sg13g2_buf_1
xhalf half half_a vdd vss sg13g2_buf_1
xfb_on fb_on fb_on_a vdd vss sg13g2_buf_1
xref_on ref_on ref_on_a vdd vss sg13g2_buf_1
xstrobe strobe strobe_a vdd vss sg13g2_buf_1
xdone done done_a vdd vss sg13g2_buf_1

* wire loads
xcw_code5 code5 vss cparasitic c=5f
xcw_code4 code4 vss cparasitic c=5f
xcw_code3 code3 vss cparasitic c=5f
xcw_code2 code2 vss cparasitic c=5f
xcw_code1 code1 vss cparasitic c=5f
xcw_code0 code0 vss cparasitic c=5f
xcw_half half vss cparasitic c=5f
xcw_fb_on fb_on vss cparasitic c=5f
xcw_ref_on ref_on vss cparasitic c=5f
xcw_strobe strobe vss cparasitic c=5f
xcw_done done vss cparasitic c=5f

.control
set num_threads=1

save vdd rst_n done strobe code5 code4 code3 code2 code1 code0
tran 10n 70u 0 10n

let threshold = v(vdd)[0] / 2
meas tran done_delay trig v(rst_n) val=$&threshold rise=1 targ v(done) val=$&threshold rise=1
let done_us = done_delay * 1e6
let cal_cycles = floor(done_us + 0.5)

let last = length(time) - 1
let code_final = 32 * (v(code5)[last] gt threshold) + 16 * (v(code4)[last] gt threshold)
+ + 8 * (v(code3)[last] gt threshold) + 4 * (v(code2)[last] gt threshold)
+ + 2 * (v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)

let strobe_high = v(strobe) gt threshold
let strobe_rises = strobe_high[1, last] gt strobe_high[0, last - 1]
let strobes = mean(strobe_rises) * length(strobe_rises)
print done_us cal_cycles code_final strobes
.endc

.end
