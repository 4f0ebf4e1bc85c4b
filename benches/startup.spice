bias start-up from a supply ramp
.param ramp_time = {ramp_us}
.param ramp_end = {1u + ramp_time*1u}
.param run_end = {ramp_end + 60u}

* supply ramp from zero through its wiring
vramp src 0 pwl(0 0 1u 0 {ramp_end} {vdd})
rsup src vdd 1
vgnd vss 0 0
xdut vdd vss ibias ibias_dac vss vdd bias

* amplifier and dac reference stand-ins: every device on the bias line as in
* circuits/amplifier.spice, the diode, the tail and mp2 (drains on vss) and ccb (far plate on vss)
vbiasm vdd vbias_top 0
xmbias ibias ibias vbias_top vdd sg13_lv_pmos w=40u l=2u ng=10
xtail vss ibias vdd vdd sg13_lv_pmos w=12u l=2u ng=3
xmp2 vss ibias vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xccb ibias vss cap_cmim w=14u l=14u
vdacm vdd vdac_top 0
xdacref ibias_dac ibias_dac vdac_top vdd sg13_lv_pmos w=20u l=10u

* ramp end carried into the control section
vmark mark 0 {ramp_end}
rmark mark 0 1meg

* uic starts every node at zero, so the core has to be kicked out of its zero-current state
.option method=gear reltol=1e-4
.tran 10n {run_end} 0 20n uic

.control
set num_threads=1
save vbiasm#branch vdacm#branch mark
run
let ramp_end_us = 1e6*v(mark)[0]
let last = length(time) - 1
let bias_final = vbiasm#branch[last]
let dac_final = vdacm#branch[last]
let bias_off = abs(vbiasm#branch/bias_final - 1) gt 0.01
let dac_off = abs(vdacm#branch/dac_final - 1) gt 0.01
let bias_last_us = 1e6*vecmax(time*bias_off)
let dac_last_us = 1e6*vecmax(time*dac_off)
let settle_us = bias_last_us - ramp_end_us
if dac_last_us > bias_last_us
  let settle_us = dac_last_us - ramp_end_us
end
if settle_us < 0
  let settle_us = 0
end
* a core that never started reads as not settled
if (bias_final < 1e-6) | (dac_final < 0.2e-6)
  let settle_us = 1e3
end
let ibias_final_ua = 1e6*bias_final
let ibias_dac_final_ua = 1e6*dac_final
print ibias_final_ua ibias_dac_final_ua settle_us
.endc
.end
