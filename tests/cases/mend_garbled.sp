* Test input: lines of Magic's extraction of the array, for scripts/drawn_junctions.tcl
* sa_array, extracted by Magic
.subckt sa_array BL0 VREF SAE VDD VSS
X1 xsa7_inb SAE xsa7_inb VSS sg13_lv_nmos ad=0.51p pd=3.68u as=6.058q ps=49.72u w=1.5u l=0.5u
.ends sa_array
