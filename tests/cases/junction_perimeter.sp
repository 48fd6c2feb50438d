* Test input: a drain of drawn area with ten times its drawn perimeter
.subckt flat
X1 a_1_1# label64x a_2_2# label49x sg13_lv_nmos ad=0.51p pd=36.8u as=0.51p ps=3.68u w=1.5u l=0.5u
.ends
