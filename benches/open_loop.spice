open-loop gain and bandwidth of the core
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/cal_switches.spice
.include ../circuits/wires.spice
.param vref=0.3 cload=50p

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* level through the receiver's source impedance
vlevel level 0 dc {vref} ac 1
rsrc level vref 20k
cpin vref vss 10p

* core at the middle code with the half-step cell on
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac hi lo lo lo lo lo hi vss vdd core
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo

* dc loop through a large rc and s_fb, open above a few mHz
rdc out fb 10meg
xswitches vdd vss hi lo fb vref inn cal_switches
xwires vss inn vref out ibias ibias_dac hi lo wires
cdc inn vss 1
cl out vss {cload}

.control
set num_threads=1

op
ac dec 40 0.1 1g
let ol = v(out) / v(vref)
let mag = db(ol)
let phase = 180 / pi * cph(ol)
meas ac dc_gain_db find mag at=1
meas ac ugb_hz when mag=0
let ugb_mhz = ugb_hz / 1e6
print ugb_mhz
meas ac phase_lf find phase at=1
let gain_sign = 2 * (abs(phase_lf) lt 90) - 1
print gain_sign
meas ac pole2_hz when phase=-135
let pole2_mhz = pole2_hz / 1e6
print pole2_mhz
.endc
.end
