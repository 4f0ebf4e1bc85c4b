.subckt amplifier vdd vss inp inn out ibias d1 v1 pd pd_n

* bias line
xmbias ibias ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=10
* 50 uA diode, 5/6 of mp2, so the line is a fast current buffer for ccb: its pole stays above
* three times the unity-gain frequency (bias_line bench); at 10 uA and 6 x it sat at the unity-gain
* frequency itself. One length with the tail and mp2, so their ratio holds over temperature

* input stage
xmtail tail ibias vdd vdd sg13_lv_pmos w=12u l=2u ng=3
* 15 uA, 0.3 x mbias
xminn d1 inn tail tail sg13_lv_pmos w=80u l=1u ng=8
xminp v1 inp tail tail sg13_lv_pmos w=80u l=1u ng=8
* wide pair keeps |vgs| near 0.45 V at ss, cold, for tail headroom at vref 0.35 V
xmd1 d1 d1 vss vss sg13_lv_nmos w=12u l=1.5u ng=2
xmv1 v1 d1 vss vss sg13_lv_nmos w=12u l=1.5u ng=2
* gm/id above 15 sets the density that mn2 and mnf copy. The mirror, mn2 and mnf share
* one length, so the output current follows the bias current alone; 1.5u keeps the dc
* gain above 80 dB at ff, 85 C, where 1u cost 4 dB

* second stage
xmn2 v2 v1 vss vss sg13_lv_nmos w=79.6u l=1.5u ng=8
* 6.63 x mirror, not 8: the mirror also carries half the dac current, so at 8 x mn2 asked
* 12 uA more than mp2 gives, and that imbalance drifted the offset by 0.24 mV over temperature
xmp2 v2 ibias vdd vdd sg13_lv_pmos w=48u l=2u ng=8
* 1.2 x mbias, 60 uA

* output stage
xmn3 d3 v2 vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xmp3d d3 d3 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6
* about 30 uA at typical keeps the d3 pole far above the bias-line loop; at 20 uA that loop
* peaked above 0 dB near 70 MHz at ff_1p32V_85C with 1 to 5 pF
xmp3 out d3 vdd vdd sg13_lv_pmos w=170u l=0.5u ng=34
* 7.1 x driver diode
xmnf out v1 vss vss sg13_lv_nmos w=320u l=1.5u ng=40
* 4 x mn2, about 210 uA at typical; sets the quiescent output current. Sized for 55 deg
* of phase margin at 50 pF with ss devices and bcs passives, cold

* compensation
* top plates on v1 and the bias line, bottom plates on the low-impedance side
xcc1 v1 c1 cap_cmim w=46u l=46u
* sets the unity-gain frequency; 46u gives 58 deg at 50 pF, ff, 85 C, the worst case
xrc out c1 vss rppd w=1u l=2u b=0
* about 0.5 kohm; longer ones made the mnf loop through cc1 ring at light loads
xcc2 v1 c2 cap_cmim w=30u l=30u
xr2 v2 c2 vss rppd w=1u l=14u b=0
* about 3.5 kohm; damps the feed-forward from v1 through cc2 into stage 3, which
* resonated with the output near 80 MHz at 1 pF; above about 20u the inner loop loses cc2
xccb ibias out cap_cmim w=14u l=14u
* ccb makes mp2 an inverting current buffer for out. 14u is the largest side that keeps the
* line's pole above three times the unity-gain frequency at every corner; what it buys against
* cc1 alone at equal phase margin is in the datasheet (make ccb_worth)

* power-down
* every node that would float with the stages off is tied, and out is pulled to vss
xpd_line ibias pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpd_tail tail pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd_d1 d1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd_v1 v1 pd_n vdd vdd sg13_lv_pmos w=0.15u l=20u
* v1 is held high, where mn2 and mnf keep the output stage off until stage 1 comes back; held low,
* the output stage woke first and out overshot vref by up to 310 mV. The pull-up is weak because the
* input pair carries its current from v1 into the tied tail
xpd_d1_match d1 vdd vdd vdd sg13_lv_pmos w=0.15u l=20u
xpd_v1_match v1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
* each of d1 and v1 carries one switch of each kind, so the mirror sees the same load
xpd_v2 v2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd_d3 d3 pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd_out out pd vss vss sg13_lv_nmos w=0.5u l=0.3u
* 50 pF falls to 10 mV within 0.5 us at ss, cold; off it leaks 2.5 nA at ff, 85 C

.ends amplifier
