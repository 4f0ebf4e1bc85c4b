trim code searched at one end of the temperature range and held at the other, one mismatch sample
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

* follower, code bits and half-step cell driven as the logic would
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac code5 code4 code3 code2 code1 code0 half vss vdd core
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vhalf half 0 0
xswitches vdd vss hi lo out vref inn cal_switches
xwires vss inn vref out ibias ibias_dac hi lo wires
cl out vss {cload}
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo

.control
set num_threads=1

* logic high level for the code sources
op
let supply = v(vdd)
set high = "$&supply"
let threshold = supply / 2
set half_level = "$&threshold"

* the loop stays closed, so the sign of out - vref is the decision that the open-loop compare would give
set held = ( )
set codes = ( )
foreach search_temp -40 85
  set read_temp = -40
  if $search_temp < 0
    set read_temp = 85
  end

  * binary search from code 0, half-step cell on
  option temp = $search_temp
  alter vhalf dc = $high
  foreach bit 5 4 3 2 1 0
    alter vcode$bit dc = 0
  end
  foreach bit 5 4 3 2 1 0
    alter vcode$bit dc = $high
    op
    let error = v(out) - v(vref)
    if error > 0
      alter vcode$bit dc = 0
    end
  end

  * hold the code with the half-step cell dumped, read at the other end
  alter vhalf dc = 0
  option temp = $read_temp
  op
  let held_error = 1e3 * (v(out) - v(vref))
  let code = 32 * (@vcode5[dc] gt $half_level) + 16 * (@vcode4[dc] gt $half_level)
  + + 8 * (@vcode3[dc] gt $half_level) + 4 * (@vcode2[dc] gt $half_level)
  + + 2 * (@vcode1[dc] gt $half_level) + (@vcode0[dc] gt $half_level)
  set held = ( $held "$&held_error" )
  set codes = ( $codes "$&code" )
end

let held_cold_to_hot_mv = $held[1]
let held_hot_to_cold_mv = $held[2]
let code_cold = $codes[1]
let code_hot = $codes[2]
print held_cold_to_hot_mv held_hot_to_cold_mv code_cold code_hot
.endc
.end
