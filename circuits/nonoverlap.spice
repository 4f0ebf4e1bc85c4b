.subckt nonoverlap vdd vss fb_request ref_request fb_gate ref_gate pd pd_n

* power-down closes s_fb and opens s_ref with no clock
xpd_fb fb_on fb_request pd vdd vss sg13g2_or2_1
xpd_ref ref_on ref_request pd_n vdd vss sg13g2_and2_1

* rc delay sets both gaps
* a kit rppd and mim pair is used instead of a long delay-cell chain, which stopped the
* operating point of the whole buffer at ss_1p08V_m40C
xdelay_in fb_buffered fb_on vdd vss sg13g2_buf_1
xdelay_r fb_buffered fb_slow vss rppd w=0.5u l=78u b=0
* about 40 kohm
xdelay_c fb_slow vss cap_cmim w=8u l=8u
* about 0.1 pF, so rc near 4 ns
xdelay_out fb_delayed fb_slow vdd vss sg13g2_buf_1

* fb rises late, ref rises once the delayed fb_on has fallen
xfb_and fb_gate fb_on fb_delayed vdd vss sg13g2_and2_1
xdelayed_inv fb_delayed_b fb_delayed vdd vss sg13g2_inv_1
xref_and ref_gate ref_on fb_delayed_b vdd vss sg13g2_and2_1
.ends nonoverlap
