* Test input: terminals just inside and at twice the bound, one of two fingers, with a continuation line
.subckt flat
X1 a b c VSS sg13_lv_nmos ad=0.62p pd=4.1u as=0.62p ps=4.1u w=1.5u l=0.5u
X2 a b c VSS sg13_lv_nmos ad=1.25p pd=4.1u as=0.5p ps=3.6u w=1.5u l=0.5u
X3 a b c VSS sg13_lv_nmos ad=0.3p pd=3.6u as=0.6p
+ ps=7.2u w=1.5u l=0.5u ng=2
X4 a b c VSS sg13_lv_pmos ad=0.3p pd=8.3u as=0.3p ps=3.6u w=1.5u l=0.5u
.ends
