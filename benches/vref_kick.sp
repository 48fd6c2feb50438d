vref_kick: VREF at the array over back-to-back reads after power-down

.param refsel=3
.param ratio={refsel==3 ? 5/12 : (refsel+1)/12}
.param vref_nom={vdd*ratio}
.param dv=60m
.param ten=5n tsel=7.5n window=20n nmin=8 nreads=8
.param t0={tsel + nmin*10n + 2.5n}
.param e=50p

VSUP vsup 0 {vdd}
RSUP vsup vsup_l 1
LSUP vsup_l vdd 1n

* Ladder enable, tap select and boost window as the sequencer gives them after PD falls, and
* the first read on the edge after READY, as in a read straight after wake-up with WAKE = 0
.param v0={vdd*(refsel==0)} v1={vdd*(refsel==1)} v2={vdd*(refsel==2)} v3={vdd*(refsel==3)}
VEN en_s 0 pwl(0 0 {ten} 0 {ten+e} {vdd})
REN en_s en 50
VPARK park_s 0 pwl(0 {vdd} {ten} {vdd} {ten+e} 0)
RPARK park_s park 50
VBOOST boost_s 0 pwl(0 0 {tsel} 0 {tsel+e} {vdd} {tsel+window} {vdd} {tsel+window+e} 0)
RBOOST boost_s boost 50
VVSEL0 vsel0_s 0 pwl(0 0 {tsel} 0 {tsel+e} {v0})
VVSEL1 vsel1_s 0 pwl(0 0 {tsel} 0 {tsel+e} {v1})
VVSEL2 vsel2_s 0 pwl(0 0 {tsel} 0 {tsel+e} {v2})
VVSEL3 vsel3_s 0 pwl(0 0 {tsel} 0 {tsel+e} {v3})
RVSEL0 vsel0_s vsel0 50
RVSEL1 vsel1_s vsel1 50
RVSEL2 vsel2_s vsel2 50
RVSEL3 vsel3_s vsel3 50
XREF en boost park vsel0 vsel1 vsel2 vsel3 vsel0 vsel1 vsel2 vsel3 vref_d vbias_d vdd 0 vref_gen

* straps from the ladder to column 0 as in the macro (estimated), with current probes
RWREF vref_d vref_s 1
CWREF vref_s 0 8f
VIREF vref_s vref 0
RWBIAS vbias_d vbias_s 1
CWBIAS vbias_s 0 8f
VIBIAS vbias_s vbias 0

* phase enables, a read every 10 ns from t0
.include source_phases.inc

* cells of 10k, 10k, 100k, 100k, alternately 60 mV above and below VREF
.include cellmodel.inc
VSLH slh 0 {vref_nom+dv}
VSLL sll 0 {vref_nom-dv}
XCELL0 slh bl0 vdd 0 cellmodel r=10k
XCELL1 sll bl1 vdd 0 cellmodel r=10k
XCELL2 slh bl2 vdd 0 cellmodel r=100k
XCELL3 sll bl3 vdd 0 cellmodel r=100k
XCELL4 slh bl4 vdd 0 cellmodel r=10k
XCELL5 sll bl5 vdd 0 cellmodel r=10k
XCELL6 slh bl6 vdd 0 cellmodel r=100k
XCELL7 sll bl7 vdd 0 cellmodel r=100k

XARRAY bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vref vbias preib preob bias can canb refr refrb refb refbb
+ iso isob sae latrst dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sa_array

* DOUT loads, estimated
CLD0 dout0 0 12f
CLD1 dout1 0 12f
CLD2 dout2 0 12f
CLD3 dout3 0 12f
CLD4 dout4 0 12f
CLD5 dout5 0 12f
CLD6 dout6 0 12f
CLD7 dout7 0 12f

VT0 t0n 0 {t0}
VNREADS nreadsn 0 {nreads}

.control
set num_threads=1
option method=gear reltol=1e-4
save t0n nreadsn vref vbias viref#branch vibias#branch
+ xref.t5

* read times from the operating point of the parked state
op
let value = v(t0n)
set start = "$&value"
let value = v(nreadsn)
set reads = "$&value"
let value = v(t0n) + v(nreadsn)*10n
set stop = "$&value"

tran 10p $stop 0 50p
let vref_idle = 0
meas tran vref_idle find v(vref) at=$start
let step = v(vref) - v(vbias)

* Each read: time-weighted mean of VREF over its 10 ns, largest deviation from that mean,
* the deviation at the RFS opening (t0 + 6.25 ns), the step VREF - VBIAS that BLS and
* RFS take when C2A begins (t0 + 3.75 ns), and the charge VREF delivers into the array in
* the read and in its C2A alone
let kick = 0
let q_read = 0
let q_c2a = 0
let open_err = 0
let open_abs = 0
let mean_last = 0
let step_min = 1
let read = 0
repeat $reads
  let value = $start + read*10n
  set from = "$&value"
  let value = $start + read*10n + 10n
  set to = "$&value"
  let value = $start + read*10n + 6.25n
  set opening = "$&value"
  let value = $start + read*10n + 3.75n
  set closing = "$&value"
  let mean = -1
  let high = -1
  let low = 1e3
  let at_open = -1
  meas tran mean avg v(vref) from=$from to=$to
  meas tran high max v(vref) from=$from to=$to
  meas tran low min v(vref) from=$from to=$to
  meas tran at_open find v(vref) at=$opening
  let value = $start + read*10n + 5n
  set isolation = "$&value"
  let q_read = 0
  let q_c2a = 0
  meas tran q_read integ i(viref) from=$from to=$to
  meas tran q_c2a integ i(viref) from=$closing to=$isolation
  let step_c2a = 1
  meas tran step_c2a find step at=$closing
  if step_c2a lt step_min
    let step_min = step_c2a
  end
  let peak = high - mean
  if mean - low gt peak
    let peak = mean - low
  end
  if mean lt 0
    let peak = 1
  end
  if peak gt kick
    let kick = peak
  end
  let dev = at_open - mean
  if abs(dev) gt open_abs
    let open_abs = abs(dev)
    let open_err = dev
  end
  let mean_last = mean
  let read = read + 1
end
let kick_read_mv = kick*1e3
let vref_open_err_mv = open_err*1e3
let q_read_fc = q_read*1e15
let q_c2a_fc = q_c2a*1e15

* Kickback against VREF's idle level before the first read, over every read
let vref_high = -1
let vref_low = 1e3
meas tran vref_high max v(vref) from=$start to=$stop
meas tran vref_low min v(vref) from=$start to=$stop
let kick_mv = vref_high - vref_idle
if vref_idle - vref_low gt kick_mv
  let kick_mv = vref_idle - vref_low
end
let kick_mv = kick_mv*1e3
let vref_droop_mv = (vref_idle - mean_last)*1e3
let step_min_mv = step_min*1e3

* VBIAS excursion over the reads, and its level at the first read
let vbias_high = -1
let vbias_low = 1e3
meas tran vbias_high max v(vbias) from=$start to=$stop
meas tran vbias_low min v(vbias) from=$start to=$stop
let vbias_swing_mv = (vbias_high - vbias_low)*1e3
let vbias_start = -1
meas tran vbias_start find v(vbias) at=$start

print kick_mv kick_read_mv vref_open_err_mv vref_droop_mv step_min_mv q_read_fc q_c2a_fc
print vbias_swing_mv vbias_start
wrdata vref_kick.dat v(vref) v(vbias) i(viref) i(vibias) v(xref.t5)
.endc

.end
