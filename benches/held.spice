trim step of the follower over temperature at the ends of the code range
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/cal_switches.spice
.include ../circuits/wires.spice
.param vref=0.3 cload=50p

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* level through the receiver's source impedance
vlevel level 0 {vref}
rsrc level vref 20k
cpin vref vss 10p

* follower, code bits driven as the logic would, all low or all high
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac bits bits bits bits bits bits lo vss vdd core
vbits bits 0 0
xswitches vdd vss hi lo out vref inn cal_switches
xwires vss inn vref out ibias ibias_dac hi lo wires
cl out vss {cload}
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo

.control
set num_threads=1

set corner_temp = $temp
set steps = ( )
foreach celsius $corner_temp -40 85
  option temp = $celsius
  alter vbits dc = 0
  op
  let low = v(out) - v(vref)
  set low_value = "$&low"
  alter vbits dc = $&vdd
  op
  let step = (v(out) - v(vref) - $low_value) / 63
  set steps = ( $steps "$&step" )
end
let step_corner = $steps[1]
let step_cold = $steps[2]
let step_hot = $steps[3]
let step_mv = 1e3 * step_corner
let step_m40_pct = 100 * (step_cold / step_corner - 1)
let step_85_pct = 100 * (step_hot / step_corner - 1)
* a code held at full trim, calibrated at one end of the range and read at the other
let drift_mv = 15.75 * abs(step_hot - step_cold) / step_corner
print step_mv step_m40_pct step_85_pct drift_mv
.endc
.end
