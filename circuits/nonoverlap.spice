.subckt nonoverlap vdd vss fb_on ref_on fb_gate ref_gate

* one chain sets both gaps, about 3 to 6 ns over the corners
* the 250 nm delay cells are used because a chain of the 500 nm ones stopped the
* operating point of the whole buffer at ss_1p08V_m40C
xdelay1 fb_delay1 fb_on vdd vss sg13g2_dlygate4sd2_1
xdelay2 fb_delay2 fb_delay1 vdd vss sg13g2_dlygate4sd2_1
xdelay3 fb_delay3 fb_delay2 vdd vss sg13g2_dlygate4sd2_1
xdelay4 fb_delay4 fb_delay3 vdd vss sg13g2_dlygate4sd2_1
xdelay5 fb_delay5 fb_delay4 vdd vss sg13g2_dlygate4sd2_1
xdelay6 fb_delay6 fb_delay5 vdd vss sg13g2_dlygate4sd2_1
xdelay7 fb_delay7 fb_delay6 vdd vss sg13g2_dlygate4sd2_1
xdelay8 fb_delay8 fb_delay7 vdd vss sg13g2_dlygate4sd2_1
xdelay9 fb_delay9 fb_delay8 vdd vss sg13g2_dlygate4sd2_1
xdelay10 fb_delay10 fb_delay9 vdd vss sg13g2_dlygate4sd2_1
xdelay11 fb_delay11 fb_delay10 vdd vss sg13g2_dlygate4sd2_1
xdelay12 fb_delay12 fb_delay11 vdd vss sg13g2_dlygate4sd2_1
xdelay13 fb_delay13 fb_delay12 vdd vss sg13g2_dlygate4sd2_1
xdelay14 fb_delay14 fb_delay13 vdd vss sg13g2_dlygate4sd2_1
xdelay15 fb_delay15 fb_delay14 vdd vss sg13g2_dlygate4sd2_1
xdelay16 fb_delay16 fb_delay15 vdd vss sg13g2_dlygate4sd2_1
xdelay17 fb_delay17 fb_delay16 vdd vss sg13g2_dlygate4sd2_1
xdelay18 fb_delay18 fb_delay17 vdd vss sg13g2_dlygate4sd2_1
xdelay19 fb_delay19 fb_delay18 vdd vss sg13g2_dlygate4sd2_1
xdelay20 fb_delayed fb_delay19 vdd vss sg13g2_dlygate4sd2_1

* fb rises late, ref rises once the delayed fb_on has fallen
xfb_and fb_gate fb_on fb_delayed vdd vss sg13g2_and2_1
xdelayed_inv fb_delayed_b fb_delayed vdd vss sg13g2_inv_1
xref_and ref_gate ref_on fb_delayed_b vdd vss sg13g2_and2_1

xcw_delayed fb_delayed vss cparasitic c=2f
xcw_delayed_b fb_delayed_b vss cparasitic c=1f
.ends nonoverlap
