vref_gen settling, VBIAS recovery, supply ripple and power-down current

.param refsel=3
.param ten=20n tpd=470n
.param v0={refsel==0 ? vdd : 0} v1={refsel==1 ? vdd : 0} v2={refsel==2 ? vdd : 0} v3={refsel==3 ? vdd : 0}

* supply through 1 Ohm and 1 nH, with a ripple source that the second run switches on
Vsup vsrc 0 {vdd}
Vrip vrp vsrc SIN(0 0 37meg 250n 0)
Rsup vrp vl 1
Lsup vl vdd 1n

* ladder enable and park, both at ten and tpd
Ven en_s 0 PWL(0 0 {ten} 0 {ten+50p} {vdd} {tpd} {vdd} {tpd+50p} 0)
Ren en_s en 50
Vpark park_s 0 PWL(0 {vdd} {ten} {vdd} {ten+50p} 0 {tpd} 0 {tpd+50p} {vdd})
Rpark park_s park 50

* tap select, one-hot from refsel, low in power-down
Vvs0 vs0_s 0 PWL(0 0 {ten} 0 {ten+50p} {v0} {tpd} {v0} {tpd+50p} 0)
Vvs1 vs1_s 0 PWL(0 0 {ten} 0 {ten+50p} {v1} {tpd} {v1} {tpd+50p} 0)
Vvs2 vs2_s 0 PWL(0 0 {ten} 0 {ten+50p} {v2} {tpd} {v2} {tpd+50p} 0)
Vvs3 vs3_s 0 PWL(0 0 {ten} 0 {ten+50p} {v3} {tpd} {v3} {tpd+50p} 0)
Rvs0 vs0_s vs0 50
Rvs1 vs1_s vs1 50
Rvs2 vs2_s vs2 50
Rvs3 vs3_s vs3 50
Rbs0 vs0_s bs0 50
Rbs1 vs1_s bs1 50
Rbs2 vs2_s bs2 50
Rbs3 vs3_s bs3 50

Xdut en park vs0 vs1 vs2 vs3 bs0 bs1 bs2 bs3 vref vbias vdd 0 vref_gen

* Column loads (estimates). VREF: 16 open transmission-gate junctions and 300 um of strap,
* 100 fF. VBIAS: 16 BLS and RFS nodes of 8 fF and the strap, 190 fF, plus the 16 offset-storage
* capacitors of 40 fF whose far side (the input gates) is driven by kin below.
Cvref vref 0 100f
Cvbias vbias 0 190f
Csa vbias kin 640f

* Four reads from 420 ns. In PRE the input gates are precharged by 0.7 V, and in C1 they fall
* back to their thresholds with a 0.5 ns time constant. Each PRE also dumps the 16 BLS and RFS
* nodes, 0.1 V above VBIAS, into it (13 fC).
Vkin kin 0 PWL(0 0.5 420n 0.5 420.1n 1.2 421.25n 1.2 421.5n 0.925 421.75n 0.758 422.25n 0.595 422.75n 0.535 423.75n 0.505 424n 0.5
+ 430n 0.5 430.1n 1.2 431.25n 1.2 431.5n 0.925 431.75n 0.758 432.25n 0.595 432.75n 0.535 433.75n 0.505 434n 0.5
+ 440n 0.5 440.1n 1.2 441.25n 1.2 441.5n 0.925 441.75n 0.758 442.25n 0.595 442.75n 0.535 443.75n 0.505 444n 0.5
+ 450n 0.5 450.1n 1.2 451.25n 1.2 451.5n 0.925 451.75n 0.758 452.25n 0.595 452.75n 0.535 453.75n 0.505 454n 0.5)
Ibls 0 vbias PWL(0 0 420n 0 420.05n 130u 420.15n 130u 420.2n 0 430n 0 430.05n 130u 430.15n 130u 430.2n 0
+ 440n 0 440.05n 130u 440.15n 130u 440.2n 0 450n 0 450.05n 130u 450.15n 130u 450.2n 0)

.control
set num_threads=1
option method=gear reltol=1e-4
save vref vbias vsup#branch vrp

* sentinels, since a failed measure keeps an old value
let vfin = -1
let vbfin = -1
let t20 = -1
let t98 = -1
let tset = -1
let isup = 0
let ipd = 1
let vpd = 1
let e1 = 1
let e2 = 1
let e3 = 1
let e4 = 1
let vmax = 0
let vmin = 0

tran 20p 560n 0 0.2n

* settling from EN rising
meas tran vfin avg v(vref) from=400n to=419n
meas tran vbfin avg v(vbias) from=400n to=419n
let lvl20 = 0.8*vfin
let lvl98 = 0.98*vfin
let lvlset = vfin - 2m
meas tran t20 when v(vref)=$&lvl20 rise=1
meas tran t98 when v(vref)=$&lvl98 rise=1
meas tran tset when v(vref)=$&lvlset cross=last from=20n to=419n
let t_settle_ns = (tset - 20n)*1e9
let tau_ns = (t98 - t20)/ln(10)*1e9
if tset lt 20n
  let t_settle_ns = 1e6
end
if t98 lt 20n
  let tau_ns = 1e6
end
if t20 lt 20n
  let tau_ns = 1e6
end
let vref_mv = vfin*1e3
let vbias_mv = vbfin*1e3
meas tran isup avg vsup#branch from=400n to=419n
let i_ladder_ua = -isup*1e6

* VBIAS at the end of each C1
meas tran e1 find v(vbias) at=423.75n
meas tran e2 find v(vbias) at=433.75n
meas tran e3 find v(vbias) at=443.75n
meas tran e4 find v(vbias) at=453.75n
let d1 = abs(e1 - vbfin)
let d2 = abs(e2 - vbfin)
let d3 = abs(e3 - vbfin)
let d4 = abs(e4 - vbfin)
let vbias_c1_mv = d1
if d2 gt vbias_c1_mv
  let vbias_c1_mv = d2
end
if d3 gt vbias_c1_mv
  let vbias_c1_mv = d3
end
if d4 gt vbias_c1_mv
  let vbias_c1_mv = d4
end
let vbias_c1_mv = vbias_c1_mv*1e3
meas tran vbmax max v(vbias) from=420n to=460n
let vbias_kick_mv = (vbmax - vbfin)*1e3

* power-down after the reads
meas tran ipd avg vsup#branch from=530n to=560n
meas tran vpd max v(vref) from=530n to=560n
let i_pd_na = -ipd*1e9
let vref_pd_mv = vpd*1e3

print t_settle_ns tau_ns vref_mv vbias_mv i_ladder_ua vbias_c1_mv vbias_kick_mv i_pd_na vref_pd_mv

* second run, 50 mV peak at 37 MHz from 250 ns
alter @vrip[sin] = [ 0 0.05 37e6 250e-9 0 ]
tran 20p 420n 0 0.2n
meas tran vmax max v(vref) from=330n to=420n
meas tran vmin min v(vref) from=330n to=420n
let dhi = vmax - vfin
let dlo = vfin - vmin
let ripple_mv = dhi
if dlo gt dhi
  let ripple_mv = dlo
end
let ripple_mv = ripple_mv*1e3
if vmax = 0
  let ripple_mv = 1e6
end
print ripple_mv
.endc

.end
