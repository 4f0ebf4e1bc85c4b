calibration and hold of the whole buffer with its logic
.param vref=0.3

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

* pd held low
vpd pd 0 0

.include harness.spice

.control
set num_threads=1

* the bridges and d_cosim would cut trtol to 1 for the whole circuit
set xtrtol=7

* reltol stays at the configuration's 1e-4: at 2e-4 three of 186 draws stopped where the strobe
* kicks vref, and at 5e-4 a draw whose last decision sits at the rounding boundary took the other code

save vdd out vref done rst_n code5 code4 code3 code2 code1 code0 vsup#branch
tran 10n 72u 0 100n uic

let last = length(time) - 1
let threshold = v(vdd)[last] / 2
let error = v(out) - v(vref)

* offset at the middle code before reset is released; the follower settles within 3 us of the ramp
meas tran untrimmed avg error from=5u to=6u
let offset_untrimmed_mv = untrimmed * 1e3

* whole clock cycles from reset release to done; release falls less than a cycle before edge 1
meas tran release when v(rst_n)=$&threshold rise=1
meas tran done_at when v(done)=$&threshold rise=1
let cal_cycles = floor((done_at - release) / 1u)

* held level and supply current over the 5 us after done
let hold_from = done_at + 0.5u
let hold_to = done_at + 5.5u
meas tran held avg error from=$&hold_from to=$&hold_to
meas tran supply avg vsup#branch from=$&hold_from to=$&hold_to
let offset_mv = held * 1e3
let error_mv = abs(held) * 1e3
let idle_ua = -supply * 1e6

* step on out 30 ns after s_ref closes in the last three trials, against the end of their presets;
* the first trials also integrate a residual of several mV in that time
meas tran before3 find error at=41.49u
meas tran after3 find error at=41.53u
meas tran before4 find error at=49.49u
meas tran after4 find error at=49.53u
meas tran before5 find error at=57.49u
meas tran after5 find error at=57.53u
let steps = vector(3)
let steps[0] = abs(after3 - before3)
let steps[1] = abs(after4 - before4)
let steps[2] = abs(after5 - before5)
let switch_step_mv = 1e3 * vecmax(steps)

let code_final = 32 * (v(code5)[last] gt threshold) + 16 * (v(code4)[last] gt threshold)
+ + 8 * (v(code3)[last] gt threshold) + 4 * (v(code2)[last] gt threshold)
+ + 2 * (v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
print offset_untrimmed_mv cal_cycles offset_mv error_mv idle_ua switch_step_mv code_final
.endc
.end
