wake-up of the buffer from its power-down operating point
.include ../circuits/buffer.spice
.param vref=0.3 cload=50p

* buffer supply, and the logic's own for the cells that hold its pins
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vgnd vss 0 0

* level through the receiver's source impedance
vlevel level 0 {vref}
rsrc level vref 20k
cpin vref vss 10p

* the logic's pins as it holds them after done: code 32, half low, loop closed, strobe low
xbuffer vdd vss vref out code5 lo lo lo lo lo lo hi lo lo decision pd buffer
xtiehi hi vdd_logic vss sg13g2_tiehi
xtielo lo vdd_logic vss sg13g2_tielo
xcode5 code5 hi vdd_logic vss sg13g2_buf_1
xlogic_in decision_seen decision vdd_logic vss sg13g2_inv_1
cl out vss {cload}

* pd low for the operating point, high at the start of the transient, falling at 0.5 us
* through a kit buffer
vpd pd_source 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
xpd pd pd_source vdd_logic vss sg13g2_buf_1

.control
set num_threads=1

* level in normal mode
op
let normal = v(out)
set normal_level = "$&normal"

tran 5n 15u 0 20n
let threshold = v(vdd)[0] / 2
meas tran pd_fall when v(pd)=$&threshold fall=1
let error = abs(v(out) - $normal_level)
let last = length(time) - 1
if error[last] gt 1e-3
  echo "out is not within 1 mV of its level at the end of the run"
  let wake_time_us = 1e3
else
  meas tran settled when error=1e-3 cross=last
  let wake_time_us = (settled - pd_fall) * 1e6
end
let start_level = 0.1 * $normal_level
meas tran started when v(out)=$&start_level rise=1
let wake_start_us = (started - pd_fall) * 1e6
meas tran highest max v(out) from=$&pd_fall to=15u
let wake_overshoot_mv = (highest - v(vref)[last]) * 1e3
let normal_mv = $normal_level * 1e3
print wake_time_us wake_overshoot_mv wake_start_us normal_mv
.endc
.end
