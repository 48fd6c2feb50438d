* Test input: lines of Magic's extraction of the array, for scripts/drawn_junctions.tcl
* sa_array, extracted by Magic
.subckt sa_array BL0 VREF SAE VDD VSS
X4 xsa2_x outb2 out2 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.2u pre_layout=0
.ends sa_array
