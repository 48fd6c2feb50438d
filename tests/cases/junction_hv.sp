* Test input: a thick-oxide device, for which no diffusion length is known
.subckt flat
X1 a b c VSS sg13_hv_nmos ad=0.6p pd=4u as=0.6p ps=4u w=1.5u l=0.45u
.ends
