* Test input: a MOS line cut short
.subckt flat
X0 label49x a_631_1052# label40x label49x sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 a_24636_7500# label64x a_24636_7500# label49x sg13_lv_nmos ad=0.51p pd=3.68u as=0.5
.ends
