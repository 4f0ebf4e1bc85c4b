bias temperature tracking
xdut vdd vss ibias ibias_dac vss vdd bias
vsup vdd 0 {vdd}
vgnd vss 0 0

* amplifier stand-ins: every device on the bias line as in circuits/amplifier.spice, the diode,
* the tail, mp2 (its drain on a source at its level in hold) and ccb (its far plate on a quiet node)
vbiasm vdd vbias_top 0
xmbias ibias ibias vbias_top vdd sg13_lv_pmos w=40u l=2u ng=10
vmp2m vdd vmp2_top 0
xmp2 v2 ibias vmp2_top vdd sg13_lv_pmos w=48u l=2u ng=8
vv2 v2 0 0.4
xccb ibias vss cap_cmim w=14u l=14u
vdacm vdd vdac_top 0
xdacref ibias_dac ibias_dac vdac_top vdd sg13_lv_pmos w=20u l=10u
vtailm vdd vtail_top 0
xtail tail ibias vtail_top vdd sg13_lv_pmos w=12u l=2u ng=3

* replica input pair, half the tail a side
xpa da inp tail tail sg13_lv_pmos w=80u l=1u ng=8
xpb db inn tail tail sg13_lv_pmos w=80u l=1u ng=8
vprobe da dl 0
xla dl dl vss vss sg13_lv_nmos w=4u l=2u
xlb db db vss vss sg13_lv_nmos w=4u l=2u
vinp inp_src 0 0.3 ac 0.5
rinp inp_src inp 20k
cinp inp vss 10p
vinn inn_src 0 0.3 ac -0.5
rinn inn_src inn 20k
cinn inn vss 10p

.control
set num_threads=1

* corner temperature first, gm1 from the ac current of one side at 1 khz
op
ac lin 1 1k 1k
let ibias_ua = 1e6*op1.vbiasm#branch
let ibias_dac_ua = 1e6*op1.vdacm#branch
let startup_branch_ua = 1e6*op1.@n.xdut.xms1.nsg13_lv_pmos[ids]
let gm1_us = 1e6*mag(ac1.vprobe#branch)/0.5
let pair_ua = 1e6*op1.vprobe#branch
let tail_ua = 1e6*op1.vtailm#branch
let mp2_ua = 1e6*op1.vmp2m#branch
let generator_ua = -1e6*op1.vsup#branch - ibias_ua - ibias_dac_ua - tail_ua - mp2_ua
print ibias_ua ibias_dac_ua startup_branch_ua gm1_us pair_ua mp2_ua generator_ua

* ibias_dac over gm1 at -40, 27 and 85 C
option temp=-40
op
ac lin 1 1k 1k
option temp=27
op
ac lin 1 1k 1k
option temp=85
op
ac lin 1 1k 1k
let track_m40 = op2.vdacm#branch/mag(ac2.vprobe#branch)
let track_27 = op3.vdacm#branch/mag(ac3.vprobe#branch)
let track_85 = op4.vdacm#branch/mag(ac4.vprobe#branch)
let dac_over_gm1_mv = 1e3*0.5*track_27
let dac_track_m40_pct = 100*(track_m40/track_27-1)
let dac_track_85_pct = 100*(track_85/track_27-1)
print dac_over_gm1_mv dac_track_m40_pct dac_track_85_pct
.endc
.end
