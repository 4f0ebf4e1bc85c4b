power-down and wake of the whole buffer with its logic, after done or during the search
.param vref=0.3 during_search=0
* pd high for 10 us, after done at 70 us or in the middle of the search at 30 us
.param pd_rise={during_search ? 30u : 70u}
.param pd_fall={pd_rise + 10u}

* supply ramped from zero in 1 us with reset held
* every node starts at zero (uic), which is a consistent state only while vdd is zero too. With
* vdd at full voltage at the first timepoint, or on a plain ramp, some mismatch draws stopped in
* the clock buffer, so the ramp has a breakpoint every 20 ns to keep the step short
vsup vdd 0 pwl(0 0
+ 20n {0.02*vdd} 40n {0.04*vdd} 60n {0.06*vdd} 80n {0.08*vdd} 100n {0.10*vdd} 120n {0.12*vdd} 140n {0.14*vdd} 160n {0.16*vdd} 180n {0.18*vdd} 200n {0.20*vdd}
+ 220n {0.22*vdd} 240n {0.24*vdd} 260n {0.26*vdd} 280n {0.28*vdd} 300n {0.30*vdd} 320n {0.32*vdd} 340n {0.34*vdd} 360n {0.36*vdd} 380n {0.38*vdd} 400n {0.40*vdd}
+ 420n {0.42*vdd} 440n {0.44*vdd} 460n {0.46*vdd} 480n {0.48*vdd} 500n {0.50*vdd} 520n {0.52*vdd} 540n {0.54*vdd} 560n {0.56*vdd} 580n {0.58*vdd} 600n {0.60*vdd}
+ 620n {0.62*vdd} 640n {0.64*vdd} 660n {0.66*vdd} 680n {0.68*vdd} 700n {0.70*vdd} 720n {0.72*vdd} 740n {0.74*vdd} 760n {0.76*vdd} 780n {0.78*vdd} 800n {0.80*vdd}
+ 820n {0.82*vdd} 840n {0.84*vdd} 860n {0.86*vdd} 880n {0.88*vdd} 900n {0.90*vdd} 920n {0.92*vdd} 940n {0.94*vdd} 960n {0.96*vdd} 980n {0.98*vdd} 1000n {1.00*vdd})
vgnd vss 0 0

* clock and reset through kit buffers, reset released 0.2 us before edge 1 at 6.5 us
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk clk clk_source vdd vss sg13g2_buf_1
vrst rst_source 0 pwl(0 0 6.3u 0 6.302u {vdd})
xrst rst_n rst_source vdd vss sg13g2_buf_1

* pd through a kit buffer
vpd pd_source 0 pwl(0 0 {pd_rise} 0 {pd_rise + 2n} {vdd} {pd_fall} {vdd} {pd_fall + 2n} 0)
xpd pd pd_source vdd vss sg13g2_buf_1

.include harness.spice

.control
set num_threads=1
set xtrtol=7

save vdd out vref done rst_n pd code5 code4 code3 code2 code1 code0 vsup#branch
tran 10n 125u 0 100n uic

let last = length(time) - 1
let threshold = v(vdd)[last] / 2
let error = v(out) - v(vref)

* the first and the last rise of done, and the level held over 5 us after each
meas tran first_done when v(done)=$&threshold rise=1
meas tran last_done when v(done)=$&threshold rise=last
let first_from = first_done + 0.5u
let first_to = first_done + 5.5u
let last_from = last_done + 0.5u
let last_to = last_done + 5.5u
meas tran first_held avg error from=$&first_from to=$&first_to
meas tran last_held avg error from=$&last_from to=$&last_to
meas tran pd_low when v(pd)=$&threshold fall=1
let first_error_mv = 1e3 * first_held
let last_error_mv = 1e3 * last_held
let change_mv = 1e3 * (last_held - first_held)
let done_after_pd_us = 1e6 * (last_done - pd_low)
let code_final = 32 * (v(code5)[last] gt threshold) + 16 * (v(code4)[last] gt threshold)
+ + 8 * (v(code3)[last] gt threshold) + 4 * (v(code2)[last] gt threshold)
+ + 2 * (v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
print first_error_mv last_error_mv change_mv done_after_pd_us code_final
.endc
.end
