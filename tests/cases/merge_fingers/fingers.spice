* core, extracted by Magic
.subckt pair a b g s vdd
X0 a g s vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 s g a vdd sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 b g s vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 a g s vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
C0 a vss 1.5f
.ends pair
