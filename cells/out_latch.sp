* out_latch: SAE-enabled set-reset latch and DOUT buffer

.subckt out_latch OUT OUTB SAE LATRST CAN DOUT VDD VSS

* output sensing inverters
* Both outputs first fall together after SAE, and the one that wins comes back up from about
* 0.56 VDD at worst (ss_cold, 37 MHz ripple, extracted array). The switching point is 0.49 VDD
* at ss_cold and 0.39 VDD at ff_hot (DC sweep), a little below that of the former 0.5/0.5 um
* PMOS. ON and OBN carry about 8 fF of drawn wire. During both cancel phases OUT and OUTB sit
* near half of VDD, at the switching point, and both inverters of every column conduct; with
* these sizes that took 22 uW at tt (power bench, headers held on). A header on each PMOS, off
* while CAN is high, stops that current; at its PMOS's width and 0.13 um it slows ON's rise
* little.
XMS1N ON OUT VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMS1P ON OUT SP1 VDD sg13_lv_pmos w=0.8u l=0.3u ng=1
XMH1 SP1 CAN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS2N OBN OUTB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMS2P OBN OUTB SP2 VDD sg13_lv_pmos w=0.8u l=0.3u ng=1
XMH2 SP2 CAN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* reset inverter
XMRN RSTB LATRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP RSTB LATRST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* Every node below carries 5 to 12 fF of drawn wire (extraction). The devices on a read's
* path (ON or OBN pulling SETB or CLRB down, SETB raising Q, Q or CLRB moving QB) are twice
* their former widths; those that only restore or hold a node after SAE falls are 0.3 um,
* which keeps the energy of a read near the former one (active power at tt, 1.1 mW limit).
* With the inverters above, a scratch bench of one latch with the drawn loads took 1.22 ns
* from the falling output at 0.35 VDD to DOUT at ss_cold and 1.03 V, against 1.65 ns before.

* set, SAE and OUT low; ON arrives last, so it sits next to SETB
XMA1 SETB ON NA1 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMA2 NA1 SAE VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMA4 SETB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA5 SETB ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* reset, SAE and OUTB low
XMB1 CLRB OBN NB1 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMB2 NB1 SAE VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMB4 CLRB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB5 CLRB OBN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* cross-coupled NAND pair, Q = NAND(SETB, QB), QB = NAND(CLRB, Q, RSTB)
* LATRST only holds QB high. It is asserted while SAE is low, when SETB is high, so Q and
* DOUT fall.
XMQ1 Q SETB NQ1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQ2 NQ1 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQ3 Q SETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMQ4 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR1 QB CLRB NR1 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMR2 NR1 Q NR2 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMR3 NR2 RSTB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMR4 QB CLRB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMR5 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR6 QB RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* DOUT buffer, sized for a buffer input, 10 fF and wire
XMON DOUT QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMOP DOUT QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

.ends out_latch
