charge step on inn as s_fb opens, s_ref held open
.include ../circuits/cal_switches.spice
.param vref=0.3

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* out at the level through a small resistance, as the loaded amplifier output; vref the same,
* since s_ref stays open
vout out_source 0 {vref}
rout out_source out 200
vlevel vref_source 0 {vref}
rvref vref_source vref 200

* s_fb opens at 20 ns through a kit buffer, as from the nonoverlap block
vfb fb_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xfb fb_gate fb_source vdd vss sg13g2_buf_1

* ref_gate low throughout
xswitches vdd vss fb_gate vss out vref inn cal_switches

* the amplifier pair's gate
cinn inn vss 0.3p

.control
set num_threads=1

save inn
tran 10p 35n

* inn floats once s_fb is open and holds the charge the row left on it; read 10 ns on, since
* leakage moves it by about 0.1 uV/ns at ff_1p32V_85C
meas tran inn_before find v(inn) at=19n
meas tran inn_after find v(inn) at=30n
let inn_step_mv = 1e3 * (inn_after - inn_before)
print inn_step_mv
.endc
.end
