.subckt bias vdd vss ibias ibias_dac pd pd_n

* constant-gm core
* pmos fingers stay at 10 um like the input pair, so gm tracks it; the kit model loses current above about 15 um a finger
xm1 vp vp vdd vdd sg13_lv_pmos w=30u l=1u ng=3 $ pair density at 2.5 uA
xm2 m2d vp vr vr sg13_lv_pmos w=120u l=1u ng=12 $ 4x m1
xr1 vdd vr vss rppd w=0.5u l=40u $ sets 2.5 uA in the core
xm2c vn casp m2d m2d sg13_lv_pmos w=10u l=1u
xm3 vn vn vss vss sg13_lv_nmos w=4u l=2u $ low vgs, leaves cascode headroom
xm4c vp casn m4d vss sg13_lv_nmos w=4u l=1u
xm4 m4d vn vss vss sg13_lv_nmos w=4u l=2u

* cascode bias
* the stacks copy the core devices, so m4 sees the drain voltage of m3 and m2 that of m1
xcn1 casn vp vdd vdd sg13_lv_pmos w=30u l=1u ng=3 $ copy of m1
xcn2 casn casn nb vss sg13_lv_nmos w=4u l=1u
xcn3 nb nb vss vss sg13_lv_nmos w=4u l=2u
xcp1 pa pa vdd vdd sg13_lv_pmos w=10u l=1u
xcp2 casp casp pa pa sg13_lv_pmos w=10u l=1u
xcp3 casp vn vss vss sg13_lv_nmos w=4u l=2u

* start-up
* the pull-up is long and weak, so the 0.1 to 0.6 uA it draws while running is all that is left on
xms1 ms1d vn vdd vdd sg13_lv_pmos w=0.15u l=10u $ weak, static current below 1 uA
xms1s start pd ms1d vdd sg13_lv_pmos w=0.5u l=0.13u
* the switch sits on the drain side, so that ms1d rests at vdd through ms1 in power-down
xms2 start vn vss vss sg13_lv_nmos w=4u l=2u $ sinks 2.5 uA, outruns xms1
xms3 vp start vn vss sg13_lv_nmos w=0.5u l=1u $ small kick, off once running

* ibias sink, 20x core: the amplifier's bias diode runs at 50 uA so that its line is fast
xmo mo vn vss vss sg13_lv_nmos w=80u l=2u ng=20 $ 20x m3 for 50 uA
xmoc ibias casn mo vss sg13_lv_nmos w=80u l=1u ng=20

* ctat branch
* r2 takes vgs of m9, so m9 carries the core copy less vgs/r2
xmy yd vp vdd vdd sg13_lv_pmos w=30u l=1u ng=3
xmyc ctat casp yd yd sg13_lv_pmos w=10u l=1u
xm9 ctat ctat vss vss sg13_lv_nmos w=12u l=2u ng=12 $ weak inversion, ctat vgs
xr2 ctat vss vss rppd w=0.5u l=360u $ ptat and ctat balance, m9 keeps 0.35 uA at ss, cold

* mix
* m10 is 10/12 of m9, so mix gets 1/6 of the core copy (ptat) and 5/6 of vgs/r2 (ctat), set for a flat ibias_dac/gm1.
* at 11/12 the mix was a small difference, and the corner shift of the drain of m10 against m9 tilted it
xmz zd vp vdd vdd sg13_lv_pmos w=30u l=1u ng=3
xmzc mix casp zd zd sg13_lv_pmos w=10u l=1u
xm10 mix ctat vss vss sg13_lv_nmos w=10u l=2u ng=10 $ 10/12 of m9
xm11 mix mix vss vss sg13_lv_nmos w=5u l=2u ng=5 $ sets mix, and so the drain of m10, 10 to 70 mV above ctat

* ibias_dac sink, 1.4x mix
xm12 m12d mix vss vss sg13_lv_nmos w=7u l=2u ng=7 $ 7/5 of m11 for 2 uA
xm12c ibias_dac casn m12d vss sg13_lv_nmos w=7u l=1u ng=7

* power-down
* the pmos switches take l=1u, which cuts their leakage at ff, 85 C from about 1 nA to 50 pA; the
* nmos switches stay at minimum length, because the kit's nmos leaks more at longer l
xpd_vp vp pd_n vdd vdd sg13_lv_pmos w=0.15u l=1u
xpd_casp casp pd_n vdd vdd sg13_lv_pmos w=0.15u l=1u
xpd_vn vn pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd_casn casn pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd_start start pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* cascode midpoints
xpd_m2d m2d pd_n vdd vdd sg13_lv_pmos w=0.15u l=1u
xpd_yd yd pd_n vdd vdd sg13_lv_pmos w=0.15u l=1u
xpd_zd zd pd_n vdd vdd sg13_lv_pmos w=0.15u l=1u
xpd_m4d m4d pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd_mo mo pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd_m12d m12d pd_n vdd vdd sg13_lv_pmos w=0.15u l=1u
* m12d goes to vdd rather than vss: an nmos switch there leaks 0.3 nA at ff, 85 C straight into
* ibias_dac and tilts its 85 C tracking

* wake kick
* pd_slow sits at vdd in power-down and falls through xkick_r once pd falls; until it crosses the
* nand threshold, xkick pulls start up, for 0.5 us at ss, cold, bcs and 0.75 us at ss, cold, wcs
xkick_r pd pd_slow vss rppd w=0.5u l=1000u b=0 $ about 510 kohm
xkick_c pd_slow vss cap_cmim w=34u l=34u $ about 1.7 pF
xkick_charge pd_slow pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ fills xkick_c within ns, so a short power-down still gives a full pulse
xkick_nand kick_n pd_n pd_slow vdd vss sg13g2_nand2_1
xkick start kick_n vdd vdd sg13_lv_pmos w=0.15u l=4u $ 1.1 to 1.8 uA, which xms2 outruns once the core runs, so the kick lets go by itself

* wire load
xcw_vp vp vss cparasitic c=10f
xcw_vn vn vss cparasitic c=10f
xcw_vr vr vss cparasitic c=5f
xcw_casp casp vss cparasitic c=5f
xcw_casn casn vss cparasitic c=5f
xcw_start start vss cparasitic c=5f
xcw_ctat ctat vss cparasitic c=5f
xcw_mix mix vss cparasitic c=5f
.ends bias
