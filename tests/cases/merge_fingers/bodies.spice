* filter, extracted by Magic
.subckt filter in out g vdd vss
X0 out g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X1 in out vss rppd l=39u w=0.5u b=0
X2 g vdd vss rppd l=10u w=0.5u b=0
C0 net_1_2 vss 4f
C1 net_1_2 out 1f
C2 net_1_2 g 0.2f
C3 net_1_2 net_5_6 0.4f
C4 net_5_6 vss 2f
C5 net_7_8 vss 1f
C6 net_5_6 g 0.1f
Rfloat0 net_1_2 0 1e15
Rfloat1 net_5_6 0 1e15
Rfloat2 net_7_8 0 1e15
.ends filter
