* Whole-macro test rig: supply, pin drivers, bitline cell models and DOUT loads

.param tclk=2.5n
.param nmin=8
.param ratio={refsel==3 ? 5/12 : (refsel+1)/12}
.param vref_nom={vdd*ratio}
.param dv={dv_mv*1m}

* Read schedule. PD falls between clock edges 1 and 2, edge 3 releases the synchroniser, edge 4
* loads the code, the count then runs max(WAKE, N_MIN) x 4 periods, and the first read starts
* on the edge after READY. A bench with awake = 1 starts from the sequencer's idle state after a
* wake instead (build/sa_seq_awake.ic), PD low and READY high from the operating point, and RD
* rises for a first read on edge 4.
.param t_pd=4n
.param t_edge0=1.25n
.param n_first={awake ? 4 + first_extra : 5 + 4*max(wake, nmin) + first_extra}
.param t_read1={t_edge0 + tclk*n_first}
.param t_read2={t_read1 + 4*tclk}
.param t_read3={t_read1 + 8*tclk}
.param t_read4={t_read1 + 12*tclk}
.param t_read5={t_read1 + 16*tclk}
.param t_read6={t_read1 + 20*tclk}
.param t_read7={t_read1 + 24*tclk}
.param t_read8={t_read1 + 28*tclk}
.param t_read9={t_read1 + 32*tclk}
.param t_read10={t_read1 + 36*tclk}
.param t_read11={t_read1 + 40*tclk}
.param t_stop={t_read1 + nreads*4*tclk + 0.5n}
.param t_rd_from={awake ? t_read1 - tclk - 1n : t_rd}
VAWAKE tawake 0 {t_read1 - tclk - 0.5n}

* supply through 1 Ohm and 1 nH, with optional ripple
VSUP vsup 0 dc {vdd} sin({vdd} {ripple_mv*0.5m} {ripple_hz} {ripple_delay} 0 {ripple_phase})
RSUP vsup vsup_l 1
LSUP vsup_l vdd 1n
VVDDN vddn 0 {vdd}
VREFN refn 0 {vref_nom}

* pins, 50 Ohm and 50 ps edges
VCLK clk_s 0 pulse(0 {vdd} {t_edge0-25p} 50p 50p {tclk/2-50p} {tclk})
RCLK clk_s clk 50
VPD pd_s 0 pwl(0 {vdd*(1-awake)} {t_pd} {vdd*(1-awake)} {t_pd+50p} 0 {t_pd_rise} 0 {t_pd_rise+50p} {vdd})
RPD pd_s pd 50
VRD rd_s 0 pwl(0 0 {t_rd_from} 0 {t_rd_from+50p} {vdd})
RRD rd_s rd 50
VWAKE0 wake0_s 0 {vdd*(wake-2*floor(wake/2))}
RWAKE0 wake0_s wake0 50
VWAKE1 wake1_s 0 {vdd*(floor(wake/2)-2*floor(wake/4))}
RWAKE1 wake1_s wake1 50
VWAKE2 wake2_s 0 {vdd*(floor(wake/4)-2*floor(wake/8))}
RWAKE2 wake2_s wake2 50
VWAKE3 wake3_s 0 {vdd*(floor(wake/8)-2*floor(wake/16))}
RWAKE3 wake3_s wake3 50
VWAKE4 wake4_s 0 {vdd*(floor(wake/16)-2*floor(wake/32))}
RWAKE4 wake4_s wake4 50
VWAKE5 wake5_s 0 {vdd*(floor(wake/32)-2*floor(wake/64))}
RWAKE5 wake5_s wake5 50
VREFSEL0 refsel0_s 0 {vdd*(refsel-2*floor(refsel/2))}
RREFSEL0 refsel0_s refsel0 50
VREFSEL1 refsel1_s 0 {vdd*floor(refsel/2)}
RREFSEL1 refsel1_s refsel1 50

.include cellmodel.inc

* Source-line levels. A column's sign flips after each read, so every DOUT moves both ways; the
* driver switch then pulls the bitline to its new level while isolation is open.
.param s0={refsel==3 ? -1 : 1}
.param s1={-s0}
.param t_flip1={t_read1 + 7n}
.param t_flip2={t_read2 + 7n}
.param t_flip3={t_read3 + 7n}
.param t_flip4={t_read4 + 7n}
.param t_flip5={t_read5 + 7n}
.param t_flip6={t_read6 + 7n}
.param t_flip7={t_read7 + 7n}
.param t_flip8={t_read8 + 7n}
.param t_flip9={t_read9 + 7n}
.param t_flip10={t_read10 + 7n}
.param podd={flips > 0 ? -1 : 1}
.param a0={vref_nom + s0*dv}
.param b0={vref_nom + s0*dv*podd}
.param a1={vref_nom + s1*dv}
.param b1={vref_nom + s1*dv*podd}
VSL0 sl0 0 pwl(0 {a0}
+ {t_flip1} {a0} {t_flip1+50p} {b0} {t_flip2} {b0} {t_flip2+50p} {a0}
+ {t_flip3} {a0} {t_flip3+50p} {b0} {t_flip4} {b0} {t_flip4+50p} {a0}
+ {t_flip5} {a0} {t_flip5+50p} {b0} {t_flip6} {b0} {t_flip6+50p} {a0}
+ {t_flip7} {a0} {t_flip7+50p} {b0} {t_flip8} {b0} {t_flip8+50p} {a0}
+ {t_flip9} {a0} {t_flip9+50p} {b0} {t_flip10} {b0} {t_flip10+50p} {a0})
VSL1 sl1 0 pwl(0 {a1}
+ {t_flip1} {a1} {t_flip1+50p} {b1} {t_flip2} {b1} {t_flip2+50p} {a1}
+ {t_flip3} {a1} {t_flip3+50p} {b1} {t_flip4} {b1} {t_flip4+50p} {a1}
+ {t_flip5} {a1} {t_flip5+50p} {b1} {t_flip6} {b1} {t_flip6+50p} {a1}
+ {t_flip7} {a1} {t_flip7+50p} {b1} {t_flip8} {b1} {t_flip8+50p} {a1}
+ {t_flip9} {a1} {t_flip9+50p} {b1} {t_flip10} {b1} {t_flip10+50p} {a1})
XCELL0 sl0 bl0 vdd 0 cellmodel r=10k
XCELL1 sl1 bl1 vdd 0 cellmodel r=10k
XCELL2 sl0 bl2 vdd 0 cellmodel r={r_hi}
XCELL3 sl1 bl3 vdd 0 cellmodel r={r_hi}
XCELL4 sl0 bl4 vdd 0 cellmodel r=10k
XCELL5 sl1 bl5 vdd 0 cellmodel r=10k
XCELL6 sl0 bl6 vdd 0 cellmodel r={r_hi}
XCELL7 sl1 bl7 vdd 0 cellmodel r={r_hi}

* bench driver, closed for 2 ns after each flip (drive = 0 leaves the cells alone)
VDRV drv 0 pwl(0 0
+ {t_flip1} 0 {t_flip1+50p} {drive} {t_flip1+2n} {drive} {t_flip1+2.05n} 0
+ {t_flip2} 0 {t_flip2+50p} {drive} {t_flip2+2n} {drive} {t_flip2+2.05n} 0
+ {t_flip3} 0 {t_flip3+50p} {drive} {t_flip3+2n} {drive} {t_flip3+2.05n} 0
+ {t_flip4} 0 {t_flip4+50p} {drive} {t_flip4+2n} {drive} {t_flip4+2.05n} 0
+ {t_flip5} 0 {t_flip5+50p} {drive} {t_flip5+2n} {drive} {t_flip5+2.05n} 0
+ {t_flip6} 0 {t_flip6+50p} {drive} {t_flip6+2n} {drive} {t_flip6+2.05n} 0
+ {t_flip7} 0 {t_flip7+50p} {drive} {t_flip7+2n} {drive} {t_flip7+2.05n} 0
+ {t_flip8} 0 {t_flip8+50p} {drive} {t_flip8+2n} {drive} {t_flip8+2.05n} 0
+ {t_flip9} 0 {t_flip9+50p} {drive} {t_flip9+2n} {drive} {t_flip9+2.05n} 0
+ {t_flip10} 0 {t_flip10+50p} {drive} {t_flip10+2n} {drive} {t_flip10+2.05n} 0)
.model swdrv sw vt=0.5 vh=0.1 ron=100 roff=1e12
SDRV0 bl0 sl0 drv 0 swdrv
SDRV1 bl1 sl1 drv 0 swdrv
SDRV2 bl2 sl0 drv 0 swdrv
SDRV3 bl3 sl1 drv 0 swdrv
SDRV4 bl4 sl0 drv 0 swdrv
SDRV5 bl5 sl1 drv 0 swdrv
SDRV6 bl6 sl0 drv 0 swdrv
SDRV7 bl7 sl1 drv 0 swdrv

XMAC clk rd pd wake0 wake1 wake2 wake3 wake4 wake5 refsel0 refsel1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready vdd 0 sa_macro

* DOUT loads: an sg13g2 buffer input and 10 fF each, fed apart so that the macro current is alone in VSUP
XLD0 dbuf0 dout0 vddn 0 sg13g2_buf_1
XLD1 dbuf1 dout1 vddn 0 sg13g2_buf_1
XLD2 dbuf2 dout2 vddn 0 sg13g2_buf_1
XLD3 dbuf3 dout3 vddn 0 sg13g2_buf_1
XLD4 dbuf4 dout4 vddn 0 sg13g2_buf_1
XLD5 dbuf5 dout5 vddn 0 sg13g2_buf_1
XLD6 dbuf6 dout6 vddn 0 sg13g2_buf_1
XLD7 dbuf7 dout7 vddn 0 sg13g2_buf_1
CLD0 dout0 0 10f
CLD1 dout1 0 10f
CLD2 dout2 0 10f
CLD3 dout3 0 10f
CLD4 dout4 0 10f
CLD5 dout5 0 10f
CLD6 dout6 0 10f
CLD7 dout7 0 10f
