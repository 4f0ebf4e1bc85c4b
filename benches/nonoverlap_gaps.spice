nonoverlap gaps on the block alone
vdd vdd 0 {vdd}

* requests through kit buffers, fb to ref at 20 ns, back at 60 ns
vfb fb_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})
vref_on ref_src 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xfb_buf fb_request fb_src vdd 0 sg13g2_buf_1
xref_buf ref_request ref_src vdd 0 sg13g2_buf_1

xdut vdd 0 fb_request ref_request fb_gate ref_gate 0 vdd nonoverlap

* switch gates: s_fb and the dummy's inverter input on fb_gate, s_ref on ref_gate
* 1.35 to 1.57 fF for a 1u/0.13u gate and 3.0 to 3.2 fF for an inv_1 input over the corners, rounded up
cfb_gate fb_gate 0 5f
cref_gate ref_gate 0 2f

.control
set num_threads=1

tran 10p 100n
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran gap_fb_to_ref trig v(fb_gate) val=$&half fall=1 targ v(ref_gate) val=$&half rise=1
meas tran gap_ref_to_fb trig v(ref_gate) val=$&half fall=1 targ v(fb_gate) val=$&half rise=1
let gap_fb_to_ref_ns = 1e9*gap_fb_to_ref
let gap_ref_to_fb_ns = 1e9*gap_ref_to_fb
print gap_fb_to_ref_ns gap_ref_to_fb_ns
.endc
.end
