currents of mp2 and mn2 in hold over temperature, schematic only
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

* follower in hold at the middle code
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac hi lo lo lo lo lo lo vss vdd core
xswitches vdd vss hi lo out vref inn cal_switches
xwires vss inn vref out ibias ibias_dac hi lo wires
cl out vss {cload}
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo

.control
set num_threads=1

* device names of the schematic, so this deck never runs on the extracted core
set corner_temp = $temp
foreach celsius -40 27 85
  option temp = $celsius
  op
  let mp2 = 1e6 * abs(@n.xcore.xamp.xmp2.nsg13_lv_pmos[ids])
  let mn2 = 1e6 * abs(@n.xcore.xamp.xmn2.nsg13_lv_nmos[ids])
  let diode = 1e6 * abs(@n.xcore.xamp.xmbias.nsg13_lv_pmos[ids])
  let ratio = mp2 / mn2
  let mirror = mp2 / diode
  let skew = 1e3 * (v(xcore.trim_b) - v(xcore.trim_a))
  echo "stage2 at $celsius C: mp2 $&mp2 uA, mn2 $&mn2 uA, diode $&diode uA, mp2/mn2 $&ratio, mp2/diode $&mirror, v1-d1 $&skew mV"
  set ratio_$celsius = "$&ratio"
  set mirror_$celsius = "$&mirror"
  set skew_$celsius = "$&skew"
end
option temp = $corner_temp

* mp2/mn2 is one by the current law at v2; the mirror ratio and the skew of v1 against d1 show
* what a drift between them would cost
let ratio_m40 = $ratio_-40
let ratio_27 = $ratio_27
let ratio_85 = $ratio_85
let mirror_m40 = $mirror_-40
let mirror_27 = $mirror_27
let mirror_85 = $mirror_85
let skew_m40_mv = $skew_-40
let skew_27_mv = $skew_27
let skew_85_mv = $skew_85
print ratio_m40 ratio_27 ratio_85 mirror_m40 mirror_27 mirror_85 skew_m40_mv skew_27_mv skew_85_mv
.endc
.end
