* phase_drv: skewed inverter chains from the sequencer's enables to the array's phase lines

.subckt phase_drv PREI_EN PREO_EN BIAS_EN CAN_EN REFR_EN REFB_EN ISO_EN SAE_EN PREIB PREOB BIAS CAN CANB
+ REFR REFRB REFB REFBB ISO ISOB SAE VDD VSS

* Each chain turns its line on late and off early. The on edge passes the long-L NMOS of the
* first stage, whose length sets the delay, and the off edge passes only short devices. The
* lengths give at least 100 ps between one switch opening and the next closing at every corner
* (143 ps at fs_cold, the tightest, where the long NMOS is fastest against the PMOS off edges;
* phase_gap bench on the extracted array, driven by the routed sequencer). Output stages are
* sized for 80 fF of column gates and bus.

* PREIB, on when low
* 1 um against SAE turning off
XPI1N PI1 PREI_EN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XPI1P PI1 PREI_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPI2N PI2 PI1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPI2P PI2 PI1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XPI3N PREIB PI2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XPI3P PREIB PI2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* PREOB, on when low
* 1.4 um, since CANB turning off arrives a stage later than the other off edges. The first
* PMOS and second NMOS are wider than in the other chains to hurry PREOB's off edge ahead of
* SAE (99 ps at fs_cold at 1 um and 1.5 um).
XPO1N PO1 PREO_EN VSS VSS sg13_lv_nmos w=0.5u l=1.4u ng=1
XPO1P PO1 PREO_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPO2N PO2 PO1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPO2P PO2 PO1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XPO3N PREOB PO2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XPO3P PREOB PO2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* BIAS
* 0.65 um, since only SAE turns off ahead of BIAS turning on
XBI1N BI1 BIAS_EN VSS VSS sg13_lv_nmos w=0.5u l=0.65u ng=1
XBI1P BI1 BIAS_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBI2N BIAS BI1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XBI2P BIAS BI1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* CAN and CANB, true at the second stage and complement at the third
* CAN also drives the output latches' sensing-inverter headers, some 3 fF of gate a column,
* so its output stage is half as wide again as the others, which keeps CAN's off edge ahead
* of REFR and PREOB turning on at fs_cold (phase_gap bench: 108 ps, against 98 ps at the
* others' width). The first stage's 0.7 um keeps PRE's off edge ahead of CAN's on edge
* (169 ps at fs_cold) with the larger stage behind it.
XCA1N CA1 CAN_EN VSS VSS sg13_lv_nmos w=0.5u l=0.7u ng=1
XCA1P CA1 CAN_EN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XCA2N CAN CA1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XCA2P CAN CA1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XCA3N CANB CAN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XCA3P CANB CAN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* REFR and REFRB
XRR1N RR1 REFR_EN VSS VSS sg13_lv_nmos w=0.5u l=0.85u ng=1
XRR1P RR1 REFR_EN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XRR2N REFR RR1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRR2P REFR RR1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XRR3N REFRB REFR VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRR3P REFRB REFR VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* REFB and REFBB
XRB1N RB1 REFB_EN VSS VSS sg13_lv_nmos w=0.5u l=0.85u ng=1
XRB1P RB1 REFB_EN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XRB2N REFB RB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRB2P REFB RB1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XRB3N REFBB REFB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRB3P REFBB REFB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* ISO and ISOB
XIS1N IS1 ISO_EN VSS VSS sg13_lv_nmos w=0.5u l=0.85u ng=1
XIS1P IS1 ISO_EN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XIS2N ISO IS1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XIS2P ISO IS1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XIS3N ISOB ISO VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XIS3P ISOB ISO VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* SAE
* 0.4 um keeps 190 ps from ISO and REFR opening to SAE at fs_cold (phase_gap bench, against
* 217 ps at 0.5 um) and brings SAE about 40 ps sooner at ss_cold. The output stage is twice
* the others, since the drawn array puts about 90 fF of wire on SAE, and its off edge must
* clear BIAS and PREIB turning on at the next read.
XSA1N SA1 SAE_EN VSS VSS sg13_lv_nmos w=0.5u l=0.4u ng=1
XSA1P SA1 SAE_EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSA2N SAE SA1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSA2P SAE SA1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

.ends phase_drv
