* sa_column: offset-canceling current-latched sense amplifier with VREF biasing

.subckt sa_column BLS RFS PREIB PREOB CAN CANB SAE OUT OUTB VDD VSS

* latch PMOS pair and source switch
* The source switch is off in cancel 1 so that OUT and OUTB, which fall with the input
* drains, cannot regenerate while the thresholds are stored.
XMP1 OUT OUTB PS VDD sg13_lv_pmos w=0.6u l=0.2u ng=1
XMP2 OUTB OUT PS VDD sg13_lv_pmos w=0.6u l=0.2u ng=1
XMPS PS CAN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* latch NMOS pair
* Its offset is not cancelled, and at 1 um it was the largest term of the offset budget
* (5.9 mV within the macro at sf_hot), so it is 2 um wide.
XMN1 OUT OUTB X VSS sg13_lv_nmos w=2u l=0.2u ng=1
XMN2 OUTB OUT Y VSS sg13_lv_nmos w=2u l=0.2u ng=1

* input pair
* Its threshold is stored, so it is kept small to keep IN light and the coupling ratio high
XMN3 X IN COM VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMN4 Y INB COM VSS sg13_lv_nmos w=1u l=0.25u ng=1

* feet
* The hold foot conducts from the end of precharge to the end of SAE, where a cancel foot
* on CAN would leave COM floating in cancel 2. COM then charges to about 0.3 V, and its
* fall at SAE pulls both inputs down by some 120 mV through the input gates, which cost
* 0.5 ns of sensing in a first cut. The input pair draws about 15 uA a side in cancel 2
* as a result, into the precharged outputs, and the latch starts to resolve when PREOB
* rises, 150 ps ahead of SAE.
XMF COM SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMFH COM PREIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* offset storage
* 40 fF rather than 25 fF raises the input current left at the end of cancel 1 (it decays
* as C nUT/t) from about 1.2 to 2 uA a side, and the sense current with it.
XCB IN BLS cap_cmim w=5.1u l=5.1u
XCR INB RFS cap_cmim w=5.1u l=5.1u

* diode switches
* IN sits near its own threshold here, so a long device with its lower threshold is used.
* At 0.3 um they left C1 short of settled at the end of cancel 1 at sf_hot, 3.2 mV of offset
* in the budget, so they are 0.6 um wide.
XMDB IN CAN X VSS sg13_lv_nmos w=0.6u l=0.5u ng=1
XMDR INB CAN Y VSS sg13_lv_nmos w=0.6u l=0.5u ng=1

* input boost
* When SAE rises each of these forms its channel from IN or INB alone, which lifts both
* inputs as sensing starts. The isolation and RFS gates move BLS and RFS by tens of millivolts
* either way when they open, depending on the level, and the lift keeps the input pair above
* 8 uA a side at every corner and tap. At 1.5 um rather than 0.5 um the larger input current
* discharges the drawn outputs' wiring, 1.3 ns from SAE to the falling output at ss_cold
* against 2.0 ns.
XMKB IN SAE IN VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
XMKR INB SAE INB VSS sg13_lv_nmos w=1.5u l=0.5u ng=1

* input precharge
XMPI IN PREIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPIB INB PREIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output precharge
XMPO OUT PREOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPOB OUTB PREOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output equaliser
XMEN OUT CAN OUTB VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMEP OUT CANB OUTB VDD sg13_lv_pmos w=0.6u l=0.25u ng=1

.ends sa_column
