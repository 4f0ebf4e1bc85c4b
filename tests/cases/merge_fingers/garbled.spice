.subckt bad a g s
X0 a g s s sg13_lv_nmos ad=1p pd=4u as=2p ps=6u l=1u
.ends bad
