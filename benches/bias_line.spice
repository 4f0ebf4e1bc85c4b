pole of the bias line that ccb drives, over the loop's unity-gain frequency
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

* follower in hold at the middle code, as in loop_gain
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac hi lo lo lo lo lo hi vss vdd core
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo
xswitches vdd vss hi lo load vref inn cal_switches
xwires vss inn vref load ibias ibias_dac hi lo wires
cl load vss {cload}

* tian probe, and test currents into the line and out
vprobe out load dc 0 ac 0
iprobe vss out dc 0 ac 0
iline vss ibias dc 0 ac 0
iout vss out dc 0 ac 0

.control
set num_threads=1

op

* line impedance with out still
* a second run drives out and is superposed so that out does not move, which opens the loop through
* ccb and leaves the line as the current buffer sees it
alter iline ac = 1
ac dec 200 10 1g
alter iline ac = 0
alter iout ac = 1
ac dec 200 10 1g
let share = -ac1.v(out) / ac2.v(out)
let zline = ac1.v(ibias) + share * ac2.v(ibias)
let zline_db = db(zline)
meas ac zline_lf_db find zline_db at=1e3
let corner_db = zline_lf_db - 3.0103
meas ac line_pole_hz when zline_db=corner_db fall=1
alter iout ac = 0

* crossover of the loop
alter vprobe ac = 1
ac dec 200 10 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 200 10 1g
let loop = -1 / (1 - 1 / (2 * (ac3.i(vprobe) * ac4.v(out) - ac3.v(out) * ac4.i(vprobe)) + ac3.v(out) + ac4.i(vprobe)))
let loop_db = db(loop)
meas ac crossover_hz when loop_db=0
let line_pole_mhz = ac2.line_pole_hz / 1e6
let crossover_mhz = crossover_hz / 1e6
let line_pole_over_ugb = ac2.line_pole_hz / crossover_hz
print line_pole_mhz crossover_mhz line_pole_over_ugb
.endc
.end
