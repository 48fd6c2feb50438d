* vref_gen: gated rppd ladder, VREF and VBIAS muxes, parks and decoupling

.subckt vref_gen EN PARK VSEL0 VSEL1 VSEL2 VSEL3 BSEL0 BSEL1 BSEL2 BSEL3 VREF VBIAS VDD VSS

* header drive
XIEN_P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIEN_N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* header
* 20 um keeps its on-resistance near 100 Ohm (0.8% of the ladder) and its ff_hot off-current near 0.13 uA
XHEAD TOP ENB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4

* ladder, 12 units of 1 kOhm (0.12 mW at 1.2 V)
* The top unit is short by the header's typical 100 Ohm, so the taps stay k/12 of VDD.
XR12 TOP T11 VSS rppd w=2u l=6.7u
XR11 T11 T10 VSS rppd w=2u l=7.45u
XR10 T10 T9 VSS rppd w=2u l=7.45u
XR9 T9 T8 VSS rppd w=2u l=7.45u
XR8 T8 T7 VSS rppd w=2u l=7.45u
XR7 T7 T6 VSS rppd w=2u l=7.45u
XR6 T6 T5 VSS rppd w=2u l=7.45u
XR5 T5 T4 VSS rppd w=2u l=7.45u
XR4 T4 T3 VSS rppd w=2u l=7.45u
XR3 T3 T2 VSS rppd w=2u l=7.45u
XR2 T2 T1 VSS rppd w=2u l=7.45u
XR1 T1 VSS VSS rppd w=2u l=7.45u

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
* The switches carry no DC current, so their resistance sets only the settling time.
XSV0 T1 VG0 VMUX VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSV1 T2 VG1 VMUX VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSV2 T3 VG2 VMUX VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSV3 T5 VG3 VMUX VSS sg13_lv_nmos w=16u l=0.3u ng=4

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

* VBIAS mux, ground and taps 1 2 4
* sized as the VREF mux, for 0.36 V at ss_cold
XSB0 VSS BG0 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSB1 T1 BG1 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSB2 T2 BG2 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XSB3 T4 BG3 VBIAS VSS sg13_lv_nmos w=16u l=0.3u ng=4

* parks
* 2 um discharges the decoupling in about 10 ns
XPKR VREF PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPKB VBIAS PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* VREF filter and decoupling, 1 kOhm and 2 x 1.18 pF
* The series unit and the VBIAS capacitor on the ladder make a second pole, which holds 37 MHz
* ripple at the 5/12 tap to 6 mV while VREF still settles within 140 ns at ss_cold. More series
* resistance would filter better, but it adds to the VREF droop from the columns' charge in reads.
XRS VMUX VREF VSS rppd w=2u l=7.45u
XCR1 VREF VSS cap_cmim w=28u l=28u
XCR2 VREF VSS cap_cmim w=28u l=28u

* VBIAS decoupling, 4 x 1.18 pF
* Each read moves about 0.22 pC of offset-storage charge on and off VBIAS, and 4.7 pF brings
* it back within 5 mV by the end of C1 at every corner.
XCB1 VBIAS VSS cap_cmim w=28u l=28u
XCB2 VBIAS VSS cap_cmim w=28u l=28u
XCB3 VBIAS VSS cap_cmim w=28u l=28u
XCB4 VBIAS VSS cap_cmim w=28u l=28u

.ends vref_gen
