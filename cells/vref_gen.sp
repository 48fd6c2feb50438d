* vref_gen: gated rppd ladder, VREF and VBIAS muxes, parks and decoupling

.subckt vref_gen EN PARK VSEL0 VSEL1 VSEL2 VSEL3 BSEL0 BSEL1 BSEL2 BSEL3 VREF VBIAS VDD VSS

* header drive
XIEN_P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIEN_N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* header, shared by both strings
* 36 um keeps its drop near 10 mV at 175 uA and its ff_hot off-current near 0.23 uA
XHEAD TOP ENB VDD VDD sg13_lv_pmos w=36u l=0.13u ng=6

* VREF ladder, 12 units of 0.8 kOhm (125 uA at 1.2 V)
* The unit sets the 2.3 kOhm source resistance at the 5/12 tap, which with the 8.3 pF of
* decoupling gives the settling time. The top unit is short by the header drop.
XR12 TOP T11 VSS rppd w=2u l=5.38u
XR11 T11 T10 VSS rppd w=2u l=5.96u
XR10 T10 T9 VSS rppd w=2u l=5.96u
XR9 T9 T8 VSS rppd w=2u l=5.96u
XR8 T8 T7 VSS rppd w=2u l=5.96u
XR7 T7 T6 VSS rppd w=2u l=5.96u
XR6 T6 T5 VSS rppd w=2u l=5.96u
XR5 T5 T4 VSS rppd w=2u l=5.96u
XR4 T4 T3 VSS rppd w=2u l=5.96u
XR3 T3 T2 VSS rppd w=2u l=5.96u
XR2 T2 T1 VSS rppd w=2u l=5.96u
XR1 T1 VSS VSS rppd w=2u l=5.96u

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

* parks
* 2 um grounds either line's decoupling within about 20 ns
XPKR VREF PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPKB VBIAS PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* VREF decoupling, 7 x 1.18 pF
* The columns take 40 to 50 fC from VREF when BLS and RFS move onto it in C2A, and
* 8.3 pF holds the step to about 6 mV, so VREF at the RFS opening stays within 3 mV of its
* mean over the read. There is no series resistor, since it would slow the recovery after
* each step, and the tap resistance with this capacitance filters supply ripple on its own.
XCR1 VREF VSS cap_cmim w=28u l=28u
XCR2 VREF VSS cap_cmim w=28u l=28u
XCR3 VREF VSS cap_cmim w=28u l=28u
XCR4 VREF VSS cap_cmim w=28u l=28u
XCR5 VREF VSS cap_cmim w=28u l=28u
XCR6 VREF VSS cap_cmim w=28u l=28u
XCR7 VREF VSS cap_cmim w=28u l=28u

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
