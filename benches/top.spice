calibration and hold of the whole buffer with its logic
.include ../circuits/buffer.spice
.param vref=0.3

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* level through the receiver's source impedance
vlevel level 0 {vref}
rsrc level vref 20k
cpin vref vss 10p
cl out vss 50p

* clock and reset through kit buffers, reset released 0.2 us before edge 1 at 10.5 us
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk clk clk_source vdd vss sg13g2_buf_1
vrst rst_source 0 pwl(0 0 10.3u 0 10.302u {vdd})
xrst rst_n rst_source vdd vss sg13g2_buf_1

* buffer
xbuffer vdd vss vref out code5 code4 code3 code2 code1 code0 half fb_on ref_on strobe decision buffer

* logic in icarus
ain [clk rst_n decision] [clk_d rst_n_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [clk_d rst_n_d decision_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d fb_on_d ref_on_d strobe_d done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/cosim/sar_logic.vvp"]

* the bridges stand for the logic's output drivers, which feed the buffer's kit cells
aout [code5_d code4_d code3_d code2_d code1_d code0_d half_d fb_on_d ref_on_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 half fb_on ref_on strobe done_logic] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xdone done done_logic vdd vss sg13g2_buf_1
xcw_done done vss cparasitic c=5f

.control
save vdd out vref done rst_n code5 code4 code3 code2 code1 code0 vsup#branch
tran 10n 76u 0 20n

let threshold = v(vdd)[0] / 2
let error = v(out) - v(vref)

* offset at the middle code before reset is released
meas tran untrimmed avg error from=8u to=10u
let offset_untrimmed_mv = untrimmed * 1e3

* cycles from reset release to done
meas tran release when v(rst_n)=$&threshold rise=1
meas tran done_at when v(done)=$&threshold rise=1
let cal_cycles = ceil((done_at - release) / 1u)

* held level and supply current over the 5 us after done
let hold_from = done_at + 0.5u
let hold_to = done_at + 5.5u
meas tran held avg error from=$&hold_from to=$&hold_to
meas tran supply avg vsup#branch from=$&hold_from to=$&hold_to
let offset_mv = held * 1e3
let error_mv = abs(held) * 1e3
let idle_ua = -supply * 1e6

* step on out when s_ref closes in each trial, against the end of its preset
meas tran before0 find error at=21.49u
meas tran after0 find error at=21.6u
meas tran before1 find error at=29.49u
meas tran after1 find error at=29.6u
meas tran before2 find error at=37.49u
meas tran after2 find error at=37.6u
meas tran before3 find error at=45.49u
meas tran after3 find error at=45.6u
meas tran before4 find error at=53.49u
meas tran after4 find error at=53.6u
meas tran before5 find error at=61.49u
meas tran after5 find error at=61.6u
let steps = vector(6)
let steps[0] = abs(after0 - before0)
let steps[1] = abs(after1 - before1)
let steps[2] = abs(after2 - before2)
let steps[3] = abs(after3 - before3)
let steps[4] = abs(after4 - before4)
let steps[5] = abs(after5 - before5)
let switch_step_mv = 1e3 * vecmax(steps)

let last = length(time) - 1
let code_final = 32 * (v(code5)[last] gt threshold) + 16 * (v(code4)[last] gt threshold)
+ + 8 * (v(code3)[last] gt threshold) + 4 * (v(code2)[last] gt threshold)
+ + 2 * (v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
print offset_untrimmed_mv cal_cycles offset_mv error_mv idle_ua switch_step_mv code_final
.endc
.end
