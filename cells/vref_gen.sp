* vref_gen: gated rppd ladders, VREF and VBIAS muxes, boost ladder, parks and decoupling

.subckt vref_gen EN BOOST PARK VSEL0 VSEL1 VSEL2 VSEL3 BSEL0 BSEL1 BSEL2 BSEL3 VREF VBIAS VDD VSS

* header drive
XIEN_P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIEN_N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* header, shared by both strings
* At 0.18 um it leaks 0.20 uA at ff_hot and 105 C against 0.47 uA for 72 um at 0.13 um, and
* at ss_cold its on-resistance is lower (33 against 35 Ohm), so the drop stays near 10 mV at
* 300 uA. The longer device's threshold rolls off less in both directions.
XHEAD TOP ENB VDD VDD sg13_lv_pmos w=100u l=0.18u ng=16

* VREF ladder, 12 units of 0.41 kOhm (243 uA at 1.2 V)
* The unit sets the 1.2 kOhm source resistance at the 5/12 tap, which with the 16.6 pF of
* decoupling filters supply ripple and settles what the boost leaves. Each read takes about
* 50 fC from VREF on the drawn array, and at 2.3 kOhm with 8.3 pF the droop of back-to-back
* reads and the step of each read came to 19 mV. At 0.4 kOhm kickback was 9.1 mV at ff_hot,
* refsel 3, and 3% more gave 9.3 mV and 9 uW less active power at tt (read and power
* benches). The top unit is short by the header drop.
* Each unit is 10 um wide, since at 2 um the units' mismatch gave the 5/12 tap a sigma of
* 0.75 mV (ratio error up to 2.3 mV in 10 samples at tt).
XR12 TOP T11 VSS rppd w=10u l=14.28u
XR11 T11 T10 VSS rppd w=10u l=15.73u
XR10 T10 T9 VSS rppd w=10u l=15.73u
XR9 T9 T8 VSS rppd w=10u l=15.73u
XR8 T8 T7 VSS rppd w=10u l=15.73u
XR7 T7 T6 VSS rppd w=10u l=15.73u
XR6 T6 T5 VSS rppd w=10u l=15.73u
XR5 T5 T4 VSS rppd w=10u l=15.73u
XR4 T4 T3 VSS rppd w=10u l=15.73u
XR3 T3 T2 VSS rppd w=10u l=15.73u
XR2 T2 T1 VSS rppd w=10u l=15.73u
XR1 T1 VSS VSS rppd w=10u l=15.73u

* VBIAS string, 12 units of 2 kOhm (50 uA), tapped at 1, 2 and 4 units
* VBIAS has its own string because it takes about 0.5 pC from its tap in every cancel 1 and
* returns it in the next precharge. On the VREF ladder this charge moved the taps next to
* VBIAS, and VREF with them, by tens of millivolts in the first read after an idle spell.
XRB4 TOP B4 VSS rppd w=2u l=119u
XRB3 B4 B2 VSS rppd w=2u l=29.8u
XRB2 B2 B1 VSS rppd w=2u l=14.9u
XRB1 B1 VSS VSS rppd w=2u l=14.9u

* VREF mux gate buffers
XVA0P VSB0 VSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVA0N VSB0 VSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVB0P VG0 VSB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVB0N VG0 VSB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVA1P VSB1 VSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVA1N VSB1 VSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVB1P VG1 VSB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVB1N VG1 VSB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVA2P VSB2 VSEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVA2N VSB2 VSEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVB2P VG2 VSB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVB2N VG2 VSB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVA3P VSB3 VSEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVA3N VSB3 VSEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVB3P VG3 VSB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVB3N VG3 VSB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* VREF mux, taps 1 2 3 5
* NMOS only, since a PMOS has no overdrive at 0.45 V. L = 0.3 um has the lowest on-resistance
* at ss_cold (VT 0.39 V against 0.46 V at 0.13 um), about 0.4 kOhm at the 0.45 V tap for 16 um.
* The switches carry no DC current, so their resistance sets only the settling time, and
* the 5/12 switch, the slowest tap to settle, is twice as wide.
XSV0 T1 VG0 VREF VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSV1 T2 VG1 VREF VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSV2 T3 VG2 VREF VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSV3 T5 VG3 VREF VSS sg13_lv_nmos w=32u l=0.3u ng=8

* VBIAS mux gate buffers
XBA0P BSB0 BSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBA0N BSB0 BSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBB0P BG0 BSB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBB0N BG0 BSB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBA1P BSB1 BSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBA1N BSB1 BSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBB1P BG1 BSB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBB1N BG1 BSB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBA2P BSB2 BSEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBA2N BSB2 BSEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBB2P BG2 BSB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBB2N BG2 BSB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBA3P BSB3 BSEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBA3N BSB3 BSEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBB3P BG3 BSB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBB3N BG3 BSB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* VBIAS mux, ground and string taps 1 2 4
* sized as the VREF mux, for 0.36 V at ss_cold
XSB0 VSS BG0 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSB1 B1 BG1 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSB2 B2 BG2 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSB3 B4 BG3 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4

* boost input buffer and its delayed copy
XBI1P BOOSTB BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBI1N BOOSTB BOOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBI2P BOOSTD BOOSTB VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1
XBI2N BOOSTD BOOSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBL1P BOOSTM BOOSTD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XBL1N BOOSTM BOOSTD VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XBL2P BOOSTL BOOSTM VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XBL2N BOOSTL BOOSTM VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* boost footer gate
* The footer conducts in power-down and while BOOST or its delayed copy is high. Its turn-off
* is held back by the two long inverters, about 1.5 ns at ss_cold, because the boost taps rise
* to VDD once it opens and would pull VREF up through a switch that is still closing.
XQP1 QUIETX BOOSTD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQP2 QUIET BOOSTL QUIETX VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQN1 QUIET BOOSTD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQN2 QUIET BOOSTL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XFP1 FOOT EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XFP2 FOOT QUIET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XFN1 FOOT EN FOOTX VSS sg13_lv_nmos w=2u l=0.13u ng=1
XFN2 FOOTX QUIET VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* boost header drive
XIBH_P HEADB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XIBH_N HEADB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* boost header and footer
* The header is on whenever EN is high and the footer only in the boost window, so between
* windows the boost ladder sits at VDD. Its switches then see VREF and VBIAS as their sources
* and are off by 0.1 to 0.5 V. Idling at ground instead, the 128 um of switches on VREF would
* leak about 2 uA out of it at ff_hot (15 nA/um at 0.45 V), some 5 mV of VREF error.
* The header is sized for leakage first: 256 um at L = 0.2 um (2.3 times less leakage than
* 0.13 um for the same on-resistance) drops about 30 mV at 2.5 mA and leaks about 0.4 uA at
* ff_hot in power-down. The footer, 128 um, drops about 12 mV.
XBHEAD BTOP HEADB VDD VDD sg13_lv_pmos w=256u l=0.2u ng=32
XBFOOT BBOT FOOT VSS VSS sg13_lv_nmos w=128u l=0.13u ng=32

* boost ladder, 12 units of 40 Ohm (2.5 mA at 1.2 V while BOOST is high)
* Every unit has one geometry, as in the main ladder, so the two ladders keep the same ratios
* over the corners. With VBIAS charged from the same string, the 5/12 tap brings VREF within a few millivolts in
* 20 ns at ss_cold. The bottom unit is short by the footer drop. The top unit is short by the
* header drop and by another 8 Ohm, which sets every tap 0.9% above the main ladder's, so
* VREF arrives at BOOST fall near its final value rather than 4 mV short of it.
XBR12 BTOP BT11 VSS rppd w=40u l=3.35u
XBR11 BT11 BT10 VSS rppd w=40u l=5.96u
XBR10 BT10 BT9 VSS rppd w=40u l=5.96u
XBR9 BT9 BT8 VSS rppd w=40u l=5.96u
XBR8 BT8 BT7 VSS rppd w=40u l=5.96u
XBR7 BT7 BT6 VSS rppd w=40u l=5.96u
XBR6 BT6 BT5 VSS rppd w=40u l=5.96u
XBR5 BT5 BT4 VSS rppd w=40u l=5.96u
XBR4 BT4 BT3 VSS rppd w=40u l=5.96u
XBR3 BT3 BT2 VSS rppd w=40u l=5.96u
XBR2 BT2 BT1 VSS rppd w=40u l=5.96u
XBR1 BT1 BBOT VSS rppd w=40u l=5.18u

* boost switch gates on the VREF side
* Each switch gate is BOOST and the buffered tap select. Its dummy's gate is the NOR of the
* switch gate and ENB, so that the dummy takes its charge only once the switch has closed.
* Driven from the NAND output, it turned on first and was refilled from the tap through the
* switch. ENB turns the dummies off in power-down, where their gates would leak about
* 1.6 nA/um at ff_hot. The pull-ups are 0.2 um long, since their leakage counts in
* power-down and their speed does not matter.
XGV0A GVB0 BOOSTD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV0B GVB0 VG0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV0C GVB0 BOOSTD GVX0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV0D GVX0 VG0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV0P GV0 GVB0 VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1
XGV0N GV0 GVB0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XGV0Q GVQ0 GV0 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV0R GVD0 ENB GVQ0 VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV0M GVD0 GV0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGV0S GVD0 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGV1A GVB1 BOOSTD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV1B GVB1 VG1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV1C GVB1 BOOSTD GVX1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV1D GVX1 VG1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV1P GV1 GVB1 VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1
XGV1N GV1 GVB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XGV1Q GVQ1 GV1 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV1R GVD1 ENB GVQ1 VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV1M GVD1 GV1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGV1S GVD1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGV2A GVB2 BOOSTD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV2B GVB2 VG2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV2C GVB2 BOOSTD GVX2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV2D GVX2 VG2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV2P GV2 GVB2 VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1
XGV2N GV2 GVB2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XGV2Q GVQ2 GV2 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV2R GVD2 ENB GVQ2 VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV2M GVD2 GV2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGV2S GVD2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGV3A GVB3 BOOSTD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV3B GVB3 VG3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGV3C GVB3 BOOSTD GVX3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV3D GVX3 VG3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGV3P GV3 GVB3 VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1
XGV3N GV3 GVB3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XGV3Q GVQ3 GV3 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV3R GVD3 ENB GVQ3 VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGV3M GVD3 GV3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGV3S GVD3 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* boost switches to VREF, taps 1 2 3 5
* The 5/12 switch is about 35 Ohm at ss_cold, well below the 125 Ohm the boost ladder shows
* at that tap. The lower taps have more overdrive and need less width.
XSBV0 BT1 GV0 VREF VSS sg13_lv_nmos w=32u l=0.3u ng=8
XSBV1 BT2 GV1 VREF VSS sg13_lv_nmos w=32u l=0.3u ng=8
XSBV2 BT3 GV2 VREF VSS sg13_lv_nmos w=64u l=0.3u ng=16
XSBV3 BT5 GV3 VREF VSS sg13_lv_nmos w=128u l=0.3u ng=32

* dummies on VREF
* Half width, since a closing switch leaves about half its channel on each side. The step at
* BOOST fall is then about 1 mV at ss_cold, 2.5 mV at tt and 4.4 mV at ff_hot, against 5, 9
* and 14 mV without them, since the tap side takes less than half where the overdrive is high.
XDBV0 VREF GVD0 VREF VSS sg13_lv_nmos w=16u l=0.3u ng=4
XDBV1 VREF GVD1 VREF VSS sg13_lv_nmos w=16u l=0.3u ng=4
XDBV2 VREF GVD2 VREF VSS sg13_lv_nmos w=32u l=0.3u ng=8
XDBV3 VREF GVD3 VREF VSS sg13_lv_nmos w=64u l=0.3u ng=16

* boost switch gates on the VBIAS side
XGB1A GBB1 BOOSTD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGB1B GBB1 BG1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGB1C GBB1 BOOSTD GBX1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB1D GBX1 BG1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB1P GB1 GBB1 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB1N GB1 GBB1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB1Q GBQ1 GB1 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB1R GBD1 ENB GBQ1 VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB1M GBD1 GB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGB1S GBD1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGB2A GBB2 BOOSTD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGB2B GBB2 BG2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGB2C GBB2 BOOSTD GBX2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB2D GBX2 BG2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB2P GB2 GBB2 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB2N GB2 GBB2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB2Q GBQ2 GB2 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB2R GBD2 ENB GBQ2 VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB2M GBD2 GB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGB2S GBD2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGB3A GBB3 BOOSTD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGB3B GBB3 BG3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XGB3C GBB3 BOOSTD GBX3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB3D GBX3 BG3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB3P GB3 GBB3 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB3N GB3 GBB3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGB3Q GBQ3 GB3 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB3R GBD3 ENB GBQ3 VDD sg13_lv_pmos w=2u l=0.2u ng=1
XGB3M GBD3 GB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGB3S GBD3 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* boost switches to VBIAS, taps 1 2 4
* The VBIAS mux's own ground switch has a full gate drive and needs no boost partner.
XSBB1 BT1 GB1 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSBB2 BT2 GB2 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSBB3 BT4 GB3 VBIAS VSS sg13_lv_nmos w=32u l=0.3u ng=8

* dummies on VBIAS
* VBIAS settles through its own slow string, so a step left there would outlast the window.
XDBB1 VBIAS GBD1 VBIAS VSS sg13_lv_nmos w=8u l=0.3u ng=2
XDBB2 VBIAS GBD2 VBIAS VSS sg13_lv_nmos w=8u l=0.3u ng=2
XDBB3 VBIAS GBD3 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4

* parks
* 2 um grounds VBIAS's decoupling within about 20 ns, and VREF's, twice as large, takes 8 um
XPKR VREF PARK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XPKB VBIAS PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* VREF decoupling, 14 x 1.18 pF
* The columns take about 50 fC from VREF in C2A, and 16.6 pF holds the step to about 3 mV.
* There is no series resistor, since it would slow the recovery after each step, and the tap
* resistance with this capacitance filters supply ripple on its own.
XCR1 VREF VSS cap_cmim w=28u l=28u
XCR2 VREF VSS cap_cmim w=28u l=28u
XCR3 VREF VSS cap_cmim w=28u l=28u
XCR4 VREF VSS cap_cmim w=28u l=28u
XCR5 VREF VSS cap_cmim w=28u l=28u
XCR6 VREF VSS cap_cmim w=28u l=28u
XCR7 VREF VSS cap_cmim w=28u l=28u
XCR8 VREF VSS cap_cmim w=28u l=28u
XCR9 VREF VSS cap_cmim w=28u l=28u
XCR10 VREF VSS cap_cmim w=28u l=28u
XCR11 VREF VSS cap_cmim w=28u l=28u
XCR12 VREF VSS cap_cmim w=28u l=28u
XCR13 VREF VSS cap_cmim w=28u l=28u
XCR14 VREF VSS cap_cmim w=28u l=28u

* VBIAS decoupling, 6 x 1.18 pF
* The first cancel 1 after an idle spell pulls VBIAS down by up to 80 mV. More capacitance
* would not help, since VBIAS then settles too slowly after power-down through the string.
XCB1 VBIAS VSS cap_cmim w=28u l=28u
XCB2 VBIAS VSS cap_cmim w=28u l=28u
XCB3 VBIAS VSS cap_cmim w=28u l=28u
XCB4 VBIAS VSS cap_cmim w=28u l=28u
XCB5 VBIAS VSS cap_cmim w=28u l=28u
XCB6 VBIAS VSS cap_cmim w=28u l=28u

.ends vref_gen
