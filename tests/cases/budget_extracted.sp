* flat array of one column, as extracted
.subckt sa_array BL0 VREF VBIAS PREIB CAN SAE DOUT0 VDD VSS
X7 xsa0_com xsa0_in xsa0_x VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.25u pre_layout=0
X371 xsa0_x xsa0_in xsa0_com VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.25u pre_layout=0
X394 xsa0_y xsa0_inb xsa0_com VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.25u pre_layout=0
X180 xsa0_x outb0 out0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.2u pre_layout=0
X349 xsa0_ps outb0 out0 VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.2u pre_layout=0
X364 xsa0_in SAE xsa0_in VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X69 xsa0_x CAN xsa0_in VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X50 xol0_clrb xol0_obn VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X12 xsa0_inb rfs0 cap_cmim l=5.1u w=5.1u
C1 xsa0_in VSS 1f
.ends sa_array

.subckt vref_gen EN VREF VDD VSS
XR1 T1 VSS VSS rppd w=10u l=15.73u
XSV0 T1 VG0 VREF VSS sg13_lv_nmos w=16u l=0.3u ng=4
.ends vref_gen

.subckt phase_drv SAE_EN SAE VDD VSS
XS1 SAE SAE_EN VSS VSS sg13_lv_nmos
+ w=2u l=0.13u ng=2
.ends phase_drv
