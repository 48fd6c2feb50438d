* Test input: a junction area that is no number
.subckt flat
X1 a b c VSS sg13_lv_nmos ad=0.5p pd=3.6u as=0.5q ps=3.6u w=1.5u l=0.5u
.ends
