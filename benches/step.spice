small-step response of the core, outer loop closed and open
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/cal_switches.spice
.include ../circuits/wires.spice
.param vref=0.3 cload=50p

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* level steps by 1 mV at 1 us through the receiver's source impedance; the closed-loop
* figure below divides by the same 1 mV
vlevel level 0 pwl(0 {vref} 1u {vref} 1.001u {vref + 1m})
rsrc level vref 20k
cpin vref vss 10p

* closed: follower through s_fb
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac hi lo lo lo lo lo hi vss vdd core
xswitches vdd vss hi lo out vref inn cal_switches
xwires vss inn vref out ibias ibias_dac hi lo wires
cl out vss {cload}

* open: s_fb off, dc loop through a large rc as in the open-loop bench, 10 uV step
vlevel_open level_open 0 pwl(0 {vref} 1u {vref} 1.001u {vref + 10u})
rsrc_open level_open vref_open 20k
cpin_open vref_open vss 10p
xbias_open vdd vss ibias_open ibias_dac_open vss vdd bias
xcore_open vdd vss vref_open inn_open out_open ibias_open ibias_dac_open hi lo lo lo lo lo hi vss vdd core
xswitches_open vdd vss lo lo out_open vref_open inn_open cal_switches
xwires_open vss inn_open vref_open out_open ibias_open ibias_dac_open lo lo wires
rdc_open out_open inn_open 10meg
cdc_open inn_open vss 1
cl_open out_open vss {cload}

xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo

.control
set num_threads=1

save out out_open
* a 5 ns ceiling keeps 30 points a period at the crossover; 1 ns read the same ringing to 1% at
* more than twice the cost
tran 1n 4u 0 5n

* closed loop: anything left 2 us after the step is ringing that did not decay
meas tran closed_pp pp v(out) from=3u to=4u
let ringing_closed_pct = 100 * closed_pp / 1m

* open loop: the output ramps; wiggle about the chord of the window is inner-loop ringing
meas tran open_start find v(out_open) at=3u
meas tran open_end find v(out_open) at=4u
let chord = open_start + (time - 3u) * (open_end - open_start) / 1u
let wiggle = v(out_open) - chord
meas tran open_wiggle pp wiggle from=3u to=4u
let ringing_open_pct = 100 * open_wiggle / abs(open_end - open_start)
print ringing_closed_pct ringing_open_pct
.endc
.end
