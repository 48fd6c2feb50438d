* Test input: lines of Magic's extraction of the array with drawn junctions, and one shorted dummy
.subckt flat
X0 label49x a_631_1052# label40x label49x sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X4 a_2_9# outb2 out2 label49x sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.2u
X5 label49x label49x label49x label49x sg13_lv_nmos ad=0.17p pd=1.68u as=0.12458n ps=1.06688m w=0.5u l=0.2u
X10 label48x a_7_3# DOUT1 label48x sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X11 out1 CANB outb1 label48x sg13_lv_pmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.25u
X12 a_4_4# bls0 cap_cmim l=5.1u w=5.1u
C0 out1 outb1 1.25f
.ends
