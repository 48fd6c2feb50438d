* Test input: lines of Magic's extraction of the array, for scripts/drawn_junctions.tcl
* sa_array, extracted by Magic
.subckt sa_array BL0 VREF SAE VDD VSS
X1 xsa7_inb SAE xsa7_inb VSS sg13_lv_nmos ad=0.51p pd=3.68u as=6.058p ps=49.72u w=1.5u l=0.5u pre_layout=0
X2 xsa0_in bls0 cap_cmim l=5.1u w=5.1u
X4 xsa2_x outb2 out2 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.2u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.12458n ps=1.06688m w=0.5u l=0.2u pre_layout=0
X6 VDD VDD VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u
+ as=0 ps=0 w=0.4u l=0.13u pre_layout=0
X7 xsa1_in SAE xsa1_in VSS sg13_lv_nmos ad=7.1p pd=52u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
Cw0 out2 outb2 1.25e-15
.ends sa_array
