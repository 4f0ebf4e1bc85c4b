.subckt comparator vdd vss strobe inp inn decision pd

xstrobe_inv strobe_b strobe vdd vss sg13g2_inv_1

* input filter
* 20k and 2 pF on each gate make the turn-on charge of the pair land on equal capacitors,
* so it stays common mode whatever drives inp (1 to 50 pF) and inn (10 pF behind 20k)
xfilter_p inp gate_p vss rppd w=0.5u l=39u b=0
xfilter_n inn gate_n vss rppd w=0.5u l=39u b=0
xhold_p gate_p vss cap_cmim w=36.5u l=36.5u
xhold_n gate_n vss cap_cmim w=36.5u l=36.5u

* input stage, 8 um2 a side for offset, 1u/1u tail keeps the current to tens of uA
xtail tail strobe_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xin_p integ_p gate_n tail vdd sg13_lv_pmos w=4u l=2u ng=2
xin_n integ_n gate_p tail vdd sg13_lv_pmos w=4u l=2u ng=2

* end fingers of the cross-quad, as wide and long as the pair's, gate and outer strip on vdd; two a side
xdummy_p integ_p vdd vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xdummy_n integ_n vdd vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* regeneration, minimum length for speed
xlatch_pp out_p out_n integ_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatch_pn out_n out_p integ_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatch_np out_p out_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlatch_nn out_n out_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset
xreset_ip integ_p strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xreset_in integ_n strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xreset_op out_p strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xreset_on out_n strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* sr latch
* the inverters give out_p and out_n equal loads. A nand2 input capacitance depends on the
* state it holds, so the previous decision would otherwise bias the next one.
xset_inv set_b out_p vdd vss sg13g2_inv_1
xreset_inv reset_b out_n vdd vss sg13g2_inv_1
xset_nand decision set_b decision_b vdd vss sg13g2_nand2_1
xreset_nand decision_b reset_b decision vdd vss sg13g2_nand2_1

* latch state in power-down
* with strobe low both nand inputs sit high and the latch has a symmetric operating point, where
* both gates conduct rail to rail; the pull-down leaves decision low as its one solution, and the
* dummy gives decision_b the same load
xpd_state decision pd vss vss sg13_lv_nmos w=1u l=0.13u
xpd_dummy decision_b vss vss vss sg13_lv_nmos w=1u l=0.13u

.ends comparator
