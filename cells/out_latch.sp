* out_latch: SAE-enabled set-reset latch and DOUT buffer

.subckt out_latch OUT OUTB SAE LATRST DOUT VDD VSS

* output sensing inverters
* Both outputs first fall together after SAE, so the switching point is set near 0.35 VDD
* by a long PMOS. Each output sees the same gate. At 0.3 um the inverters took about 1 ns
* to raise ON or OBN through the drawn array's wiring at ss_cold, and DOUT came after 10 ns.
XMS1N ON OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1P ON OUT VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMS2N OBN OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2P OBN OUTB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* reset inverter
XMRN RSTB LATRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP RSTB LATRST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* set, SAE and OUT low
XMA1 SETB SAE NA1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMA2 NA1 ON VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMA4 SETB SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMA5 SETB ON VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* reset, SAE and OUTB low
XMB1 CLRB SAE NB1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMB2 NB1 OBN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMB4 CLRB SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMB5 CLRB OBN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* cross-coupled NAND pair, Q = NAND(SETB, QB), QB = NAND(CLRB, Q, RSTB)
* LATRST only holds QB high. It is asserted while SAE is low, when SETB is high, so Q and
* DOUT fall.
XMQ1 Q SETB NQ1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQ2 NQ1 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQ3 Q SETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMQ4 Q QB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMR1 QB CLRB NR1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMR2 NR1 Q NR2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMR3 NR2 RSTB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMR4 QB CLRB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMR5 QB Q VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMR6 QB RSTB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* DOUT buffer, sized for a buffer input, 10 fF and wire
XMON DOUT QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMOP DOUT QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

.ends out_latch
