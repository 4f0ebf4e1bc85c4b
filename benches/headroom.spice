drain headroom of mnf, schematic of the core in the follower
.include ../circuits/amplifier.spice
.include ../circuits/trim_dac.spice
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

* the core's two blocks at the middle code, instantiated apart because the extracted core
* renumbers its devices and the probe below needs mnf by name
xbias vdd vss ibias ibias_dac vss vdd bias
xamp vdd vss vref inn out ibias trim_a trim_b vss vdd amplifier
xdac vdd vss ibias_dac hi lo lo lo lo lo hi trim_a trim_b trim_dac
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo
xswitches vdd vss hi lo out vref inn cal_switches
xwires vss inn vref out ibias ibias_dac hi lo wires
cl out vss {cload}

.control
set num_threads=1

op
let mnf_margin_mv = 1e3 * (@n.xamp.xmnf.nsg13_lv_nmos[vds] - @n.xamp.xmnf.nsg13_lv_nmos[vdss])
print mnf_margin_mv
.endc
.end
