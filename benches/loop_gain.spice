unity-gain loop of the core, tian probe at the output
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

* follower through s_fb at the middle code
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac hi lo lo lo lo lo hi vss vdd core
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo
xswitches vdd vss hi lo load vref inn cal_switches
xwires vss inn vref load ibias ibias_dac hi lo wires
cl load vss {cload}

* tian probe between the amplifier and everything it drives
vprobe out load dc 0 ac 0
iprobe vss out dc 0 ac 0

.control
set num_threads=1

op
alter vprobe ac = 1
ac dec 200 10 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 200 10 1g
let loop = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(out) - ac1.v(out) * ac2.i(vprobe)) + ac1.v(out) + ac2.i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_lf_deg find loop_phase at=10
meas ac crossover_hz when loop_db=0

* phase margin at every 0 dB crossing, since a resonance can cross again above the first, and
* gain margin wherever the loop crosses the negative real axis, which holds for any phase wrap
let margins = 180 + loop_phase
let re_loop = real(loop)
let im_loop = imag(loop)
let worst = 1e3
let worst_gain = 1e3
let index = 1
let points = length(loop_db)
while index < points
  if (loop_db[index - 1] ge 0) ne (loop_db[index] ge 0)
    let share = loop_db[index - 1] / (loop_db[index - 1] - loop_db[index])
    let here = margins[index - 1] + share * (margins[index] - margins[index - 1])
    if here lt worst
      let worst = here
    end
  end
  if ((im_loop[index - 1] ge 0) ne (im_loop[index] ge 0)) and (re_loop[index] lt 0)
    let share = im_loop[index - 1] / (im_loop[index - 1] - im_loop[index])
    let here = -(loop_db[index - 1] + share * (loop_db[index] - loop_db[index - 1]))
    if here lt worst_gain
      let worst_gain = here
    end
  end
  let index = index + 1
end

* no crossing leaves no figure, so the row reads as not measured
if worst lt 1e3
  let phase_margin_deg = worst
  print phase_margin_deg
end
if worst_gain lt 1e3
  let gain_margin_db = worst_gain
  print gain_margin_db
end
.endc
.end
