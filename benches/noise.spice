output noise of the follower in hold
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/cal_switches.spice
.include ../circuits/wires.spice
.param vref=0.3 cload=50p

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* level through the receiver's source impedance
vlevel level 0 {vref} ac 1
rsrc level vref 20k
cpin vref vss 10p

* follower at the middle code, half-step cell dumped as after done
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac hi lo lo lo lo lo lo vss vdd core
xswitches vdd vss hi lo out vref inn cal_switches
xwires vss inn vref out ibias ibias_dac hi lo wires
cl out vss {cload}
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo

.control
set num_threads=1

* ngspice refuses a noise analysis under klu, its default solver
option sparse

op
noise v(out) vlevel dec 50 10 10meg
setplot noise1

* dec 50 from 10 Hz puts 10^(k+1) Hz at index 50k
if length(onoise_spectrum) ne 301
  echo "error: noise spectrum has an unexpected number of points"
  quit 1
end
let density = onoise_spectrum
let noise_1k_nv = 1e9 * density[100]
let noise_100k_nv = 1e9 * density[200]
let noise_1m_nv = 1e9 * density[250]

* 1 kHz to 10 MHz, trapezoids on the power density
let band = frequency[100,300]
let power = density[100,300] * density[100,300]
let width = band[1,200] - band[0,199]
let area = width * (power[1,200] + power[0,199]) / 2
let noise_uv = 1e6 * sqrt(mean(area) * length(area))

if noise_1k_nv le 0 or noise_100k_nv le 0 or noise_1m_nv le 0 or noise_uv le 0
  echo "error: output noise is not positive"
  quit 1
end
print noise_1k_nv noise_100k_nv noise_1m_nv noise_uv
.endc
.end
