vref_gen boosted settling, VBIAS recovery, supply ripple and power-down current

.param refsel=3
.param ratio={refsel==3 ? 5/12 : (refsel+1)/12}
.param ten=20n window=20n tpd=470n
.param tfall={ten+window}
.param v0={refsel==0 ? vdd : 0} v1={refsel==1 ? vdd : 0} v2={refsel==2 ? vdd : 0} v3={refsel==3 ? vdd : 0}

* supply through 1 Ohm and 1 nH, with a ripple source that the ripple runs switch on
Vsup vsrc 0 {vdd}
Vrip vrp vsrc SIN(0 0 37meg 0 0 0)
Rsup vrp vl 1
Lsup vl vdd 1n

* ladder enable, boost and park
Ven en_s 0 PWL(0 0 {ten} 0 {ten+50p} {vdd} {tpd} {vdd} {tpd+50p} 0)
Ren en_s en 50
Vboost boost_s 0 PWL(0 0 {ten} 0 {ten+50p} {vdd} {tfall} {vdd} {tfall+50p} 0)
Rboost boost_s boost 50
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

Xdut en boost park vs0 vs1 vs2 vs3 bs0 bs1 bs2 bs3 vref vbias vdd 0 vref_gen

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

* bench values for the control block
Vten tenn 0 {ten}
Vtfall tfalln 0 {tfall}
Vratio ration 0 {ratio}

.control
set num_threads=1
option method=gear reltol=1e-4
save vref vbias vdd vsup#branch xdut.btop tenn tfalln ration

* Every figure, and every value that one analysis hands to the next, is made here before the
* first analysis, so that it lives in the constant plot. A failed measure keeps its sentinel.
let ten = 0
let tfall = 0
let ratio = 0
let period = 1/37e6
let vfin = -1
let vbfin = -1
let vddfin = -1
let vref_mv = -1
let vbias_mv = -1
let ratio_err_mv = 1e6
let t_settle_ns = 1e6
let boost_residual_mv = 1e6
let boost_step_mv = 1e6
let i_ladder_ua = 0
let i_boost_ua = 0
let vbias_c1_mv = 1e6
let vbias_kick_mv = 1e6
let i_pd_na = 1e6
let i_boost_pd_na = 1e6
let vref_pd_mv = 1e6
let ripple_mv = 0
let t_settle_ripple_ns = 0
let ripple_phase = 0
let ripple_count = 0

op
let ten = v(tenn)
let tfall = v(tfalln)
let ratio = v(ration)

tran 20p 560n 0 0.2n

* settled level, 380 ns after EN and ahead of the reads
meas tran vfin avg v(vref) from=400n to=419n
meas tran vbfin avg v(vbias) from=400n to=419n
meas tran vddfin avg v(vdd) from=400n to=419n
let vref_mv = vfin*1e3
let vbias_mv = vbfin*1e3
let ratio_err_mv = abs(vfin - ratio*vddfin)*1e3

* VREF at BOOST fall, and the step there extrapolated back from 2 and 3 ns later, since by
* then the main ladder may be moving VREF by 1 mV a nanosecond. Both are signed: the residual
* is positive when VREF is short of its settled value, the step when VREF jumps up.
let vbefore = -1
let vafter = -1
let vlater = -1
let value = tfall
set at_fall = "$&value"
let value = tfall + 2n
set after_fall = "$&value"
let value = tfall + 3n
set later_fall = "$&value"
meas tran vbefore find v(vref) at=$at_fall
meas tran vafter find v(vref) at=$after_fall
meas tran vlater find v(vref) at=$later_fall
let boost_residual_mv = (vfin - vbefore)*1e3
let boost_step_mv = (3*vafter - 2*vlater - vbefore)*1e3

* ladder and boost currents
let isup = 0
let iboost = 0
let vtop_on = 1
let vtop_pd = 1
let value = tfall - 2n
set boost_from = "$&value"
meas tran isup avg vsup#branch from=400n to=419n
meas tran iboost avg vsup#branch from=$boost_from to=$at_fall
meas tran vtop_on avg v(xdut.btop) from=$boost_from to=$at_fall
let i_ladder_ua = -isup*1e6
let i_boost_ua = (isup - iboost)*1e6

* VBIAS at the end of each C1
let c1a = 1
let c1b = 1
let c1c = 1
let c1d = 1
meas tran c1a find v(vbias) at=423.75n
meas tran c1b find v(vbias) at=433.75n
meas tran c1c find v(vbias) at=443.75n
meas tran c1d find v(vbias) at=453.75n
let vbias_c1_mv = abs(c1a - vbfin)
if abs(c1b - vbfin) gt vbias_c1_mv
  let vbias_c1_mv = abs(c1b - vbfin)
end
if abs(c1c - vbfin) gt vbias_c1_mv
  let vbias_c1_mv = abs(c1c - vbfin)
end
if abs(c1d - vbfin) gt vbias_c1_mv
  let vbias_c1_mv = abs(c1d - vbfin)
end
let vbias_c1_mv = vbias_c1_mv*1e3
let vbmax = 1e3
meas tran vbmax max v(vbias) from=420n to=460n
let vbias_kick_mv = (vbmax - vbfin)*1e3

* Power-down after the reads. The boost header's leakage runs down the boost ladder and its
* footer, so it is the top node's voltage over the ladder's resistance, which comes from the
* same node and the boost current at the end of the window.
let ipd = 1
let vpd = 1
meas tran ipd avg vsup#branch from=530n to=560n
meas tran vpd max v(vref) from=530n to=560n
meas tran vtop_pd avg v(xdut.btop) from=530n to=560n
let i_pd_na = -ipd*1e9
let i_boost_pd_na = vtop_pd/vtop_on*i_boost_ua*1e3
let vref_pd_mv = vpd*1e3

* settling: the last 20 ps sample outside the 2 mV band before 419 ns
linearize v(vref)
let index = vector(length(v(vref)))
let first = ten/20p
let limit = 419n/20p
let outside = abs(v(vref) - vfin) gt 2m
let last = vecmax(outside*(index le limit)*index)
let t_settle_ns = ((last + 1)*20p - ten)*1e9
if last lt first
  let t_settle_ns = 1e6
end
if last ge limit - 1
  let t_settle_ns = 1e6
end

print vref_mv vbias_mv ratio_err_mv t_settle_ns boost_residual_mv boost_step_mv
print i_ladder_ua i_boost_ua vbias_c1_mv vbias_kick_mv i_pd_na i_boost_pd_na vref_pd_mv

* Ripple runs: 50 mV peak at 37 MHz from time zero, at four phases of the ripple at BOOST
* fall. VREF's settled value is then a waveform, so VREF is compared with itself seven ripple
* periods later (189 ns, over seven main time constants at ss_cold). The sample step is a
* thousandth of a period, which makes that shift a whole number of samples.
let value = period/1000
set step = "$&value"
foreach phase 0 90 180 270
  let ripple_phase = $phase - 360*37e6*tfall
  alter @vrip[sin] = [ 0 0.05 37e6 0 0 $&ripple_phase ]
  tran $step 410n 0 0.2n

  let vmax = 0
  let vmin = 1e3
  meas tran vmax max v(vref) from=250n to=410n
  meas tran vmin min v(vref) from=250n to=410n
  let deviation = vmax - vfin
  if vfin - vmin gt deviation
    let deviation = vfin - vmin
  end
  if deviation*1e3 gt ripple_mv
    let ripple_mv = deviation*1e3
  end

  linearize v(vref)
  let final = length(v(vref)) - 1
  let shifted = final - 7000
  let error = v(vref)[0,$&shifted] - v(vref)[7000,$&final]
  let index = vector(length(error))
  let first = ten/period*1000
  let limit = (ten + 200n)/period*1000
  let outside = abs(error) gt 2m
  let last = vecmax(outside*(index le limit)*index)
  let settle = ((last + 1)*period/1000 - ten)*1e9
  if last lt first
    let settle = 1e6
  end
  if last ge limit - 1
    let settle = 1e6
  end
  if settle gt t_settle_ripple_ns
    let t_settle_ripple_ns = settle
  end
  let ripple_count = ripple_count + 1
end
if ripple_count lt 4
  let t_settle_ripple_ns = 1e6
end
print t_settle_ripple_ns ripple_mv
.endc

.end
