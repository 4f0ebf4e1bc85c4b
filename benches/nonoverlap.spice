nonoverlap gaps and switch resistance
.include ../circuits/wires.spice
.param level=0.35
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}

* logic outputs through kit buffers, fb to ref at 20 ns, back at 60 ns, both low from 120 ns
vfb fb_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0)
vref_on ref_src 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xfb_buf fb_on fb_src vdd 0 sg13g2_buf_1
xref_buf ref_on ref_src vdd 0 sg13g2_buf_1

xdut vdd 0 fb_on ref_on fb_gate ref_gate 0 vdd nonoverlap

* switches on inn, amplifier output held near vref
vlevel level_src 0 {level}
xr_ref level_src vref 0 rppd w=0.5u l=39u b=0
xc_ref vref 0 cap_cmim w=82u l=82u
vout out_src 0 {level+1m}
xr_out out_src out 0 rppd w=0.5u l=1.9u b=0
xc_out out 0 cap_cmim w=25.8u l=25.8u
xswitches vdd 0 fb_gate ref_gate out vref inn cal_switches
xwires 0 inn vref out 0 0 fb_gate ref_gate wires
* wiring and the amplifier pair gate
xc_inn inn 0 cap_cmim w=15.3u l=15.3u

* on-resistance of s_fb at the signal level
vprobe_a probe_a 0 {level}
vprobe_b probe_b 0 {level+1m}
* s_ref and the dummy of this copy stay off
xprobe_switches vdd 0 vdd 0 probe_b probe_a probe_a cal_switches

.control
set num_threads=1

tran 10p 160n
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran gap_fb_to_ref trig v(fb_gate) val=$&half fall=1 targ v(ref_gate) val=$&half rise=1
meas tran gap_ref_to_fb trig v(ref_gate) val=$&half fall=1 targ v(fb_gate) val=$&half rise=1
meas tran probe_current avg i(vprobe_b) from=10n to=150n
meas tran inn_low min v(inn) from=15n to=55n
meas tran vref_level find v(vref) at=15n
meas tran ref_gate_end max v(ref_gate) from=115n to=160n
let gap_fb_to_ref_ns = 1e9*gap_fb_to_ref
let gap_ref_to_fb_ns = 1e9*gap_ref_to_fb
let ron_fb_kohm = -1e-6/probe_current
let inn_dip_mv = 1000*(vref_level - inn_low)
let ref_gate_end_mv = 1000*ref_gate_end
print gap_fb_to_ref_ns gap_ref_to_fb_ns ron_fb_kohm inn_dip_mv ref_gate_end_mv
.endc
.end
