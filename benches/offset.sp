* offset: each column's trip point by successive approximation of its source line over five reads
.param refsel=0
.param ratio={refsel==3 ? 5/12 : (refsel+1)/12}
.param vref_nom={vdd*ratio}
.param t0=-1n

* A 1 TOhm shunt on every node. At the first iteration the bitlines hang on devices still off, and
* the operating point failed now and then at ss_cold without it.
.options rshunt=1e12
.param tclk=2.5n

VSUP vsup 0 {vdd}
RSUP vsup vsup_l 1
LSUP vsup_l vdd 1n
VVDDN vddn 0 {vdd}

* ladder controls, static, boost off
VEN en_s 0 {vdd}
REN en_s en 50
VPARK park 0 0
VBOOST boost 0 0
VVSEL0 vsel0 0 {vdd*(refsel==0)}
VVSEL1 vsel1 0 {vdd*(refsel==1)}
VVSEL2 vsel2 0 {vdd*(refsel==2)}
VVSEL3 vsel3 0 {vdd*(refsel==3)}
XREF en boost park vsel0 vsel1 vsel2 vsel3 vsel0 vsel1 vsel2 vsel3 vref vbias vdd 0 vref_gen

* One read from t0. The operating point is the idle state, which equals PRE, and nothing moves
* before LATRST falls 1 ns into the read, so the transient starts there (t0 = -1 ns).
.param e=50p
.include source_phases.inc

* 10 kOhm cell models
.include cellmodel.inc
VSL0 sl0 0 dc {vref_nom}
XCELL0 sl0 bl0 vdd 0 cellmodel r=10k
VSL1 sl1 0 dc {vref_nom}
XCELL1 sl1 bl1 vdd 0 cellmodel r=10k
VSL2 sl2 0 dc {vref_nom}
XCELL2 sl2 bl2 vdd 0 cellmodel r=10k
VSL3 sl3 0 dc {vref_nom}
XCELL3 sl3 bl3 vdd 0 cellmodel r=10k
VSL4 sl4 0 dc {vref_nom}
XCELL4 sl4 bl4 vdd 0 cellmodel r=10k
VSL5 sl5 0 dc {vref_nom}
XCELL5 sl5 bl5 vdd 0 cellmodel r=10k
VSL6 sl6 0 dc {vref_nom}
XCELL6 sl6 bl6 vdd 0 cellmodel r=10k
VSL7 sl7 0 dc {vref_nom}
XCELL7 sl7 bl7 vdd 0 cellmodel r=10k

XARRAY bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vref vbias preib preob bias can canb refr refrb refb refbb
+ iso isob sae latrst dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sa_array
XLD0 dbuf0 dout0 vddn 0 sg13g2_buf_1
CLD0 dout0 0 10f
XLD1 dbuf1 dout1 vddn 0 sg13g2_buf_1
CLD1 dout1 0 10f
XLD2 dbuf2 dout2 vddn 0 sg13g2_buf_1
CLD2 dout2 0 10f
XLD3 dbuf3 dout3 vddn 0 sg13g2_buf_1
CLD3 dout3 0 10f
XLD4 dbuf4 dout4 vddn 0 sg13g2_buf_1
CLD4 dout4 0 10f
XLD5 dbuf5 dout5 vddn 0 sg13g2_buf_1
CLD5 dout5 0 10f
XLD6 dbuf6 dout6 vddn 0 sg13g2_buf_1
CLD6 dout6 0 10f
XLD7 dbuf7 dout7 vddn 0 sg13g2_buf_1
CLD7 dout7 0 10f

VT0 t0n 0 {t0}

* Time in ns for the stop conditions. A condition on time itself sets a breakpoint, which lies
* in the past for every read after the first and is then refused with a warning.
VCLOCK clock 0 pwl(0 0 1u 1k)

.control
set num_threads=1

* Plain Newton never converges on the idle state, where the input pairs' sources float, and
* ngspice only falls back to gmin stepping after 100 iterations, so we go there at once. Steps of
* 50 rather than 10 in gmin took about 160 iterations an operating point against 380, over 150
* source-line settings at tt, ss_cold and ff_hot.
option noopiter gminfactor=50

* Looser step control than ngspice's own: a truncation-error factor (trtol) of 30 rather than 7,
* and a step limit of 200 ps rather than 50 ps. A run takes about 40% less time. Of 80 trip points
* (two samples each at tt, ss_cold and sf_hot on tap 3 and at ss_cold and ff_hot on tap 0), 76
* stayed and four moved by one step, and VREF at the RFS opening moved by 0.04 mV at most.
option trtol=30

* reference seen by the far column, from the operating point; the search state is kept in
* variables because every tran opens a new plot
op
let value = v(vref)
set vref_dc = "$&value"
let value = v(vddn)/2
set vh = "$&value"
let value = 0.1*v(vddn)
set rail_low = "$&value"
let value = 0.9*v(vddn)
set rail_high = "$&value"
let value = v(t0n) + 3.7n
set t_c1 = "$&value"
let value = v(t0n) + 10n
set t_sample = "$&value"
let value = v(t0n) + 10.05n
set t_end = "$&value"
let value = (v(t0n) + 8.25n)*1e9
set check1 = "$&value"
let value = (v(t0n) + 9n)*1e9
set check2 = "$&value"
set low0 = -0.04
set high0 = 0.04
set low1 = -0.04
set high1 = 0.04
set low2 = -0.04
set high2 = 0.04
set low3 = -0.04
set high3 = 0.04
set low4 = -0.04
set high4 = 0.04
set low5 = -0.04
set high5 = 0.04
set low6 = -0.04
set high6 = 0.04
set low7 = -0.04
set high7 = 0.04

* Successive approximation: the trip point lies between low and high, 2.5 mV apart after five reads
set round = 0
set dip_sum = 0
repeat 5
  let level = $vref_dc + ($low0 + $high0)/2
  alter vsl0 dc = $&level
  let level = $vref_dc + ($low1 + $high1)/2
  alter vsl1 dc = $&level
  let level = $vref_dc + ($low2 + $high2)/2
  alter vsl2 dc = $&level
  let level = $vref_dc + ($low3 + $high3)/2
  alter vsl3 dc = $&level
  let level = $vref_dc + ($low4 + $high4)/2
  alter vsl4 dc = $&level
  let level = $vref_dc + ($low5 + $high5)/2
  alter vsl5 dc = $&level
  let level = $vref_dc + ($low6 + $high6)/2
  alter vsl6 dc = $&level
  let level = $vref_dc + ($low7 + $high7)/2
  alter vsl7 dc = $&level

  * delete all below drops the save list too, so it is given again for every read
  save vddn t0n clock vref refr dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xarray.out0 xarray.out1 xarray.out2 xarray.out3 xarray.out4 xarray.out5 xarray.out6 xarray.out7
+ xarray.outb0 xarray.outb1 xarray.outb2 xarray.outb3 xarray.outb4 xarray.outb5 xarray.outb6 xarray.outb7
  stop when v(clock) gt $check1
  tran 10p $t_end 0 200p

  * VREF as RFS lets go of it, against its idle level
  meas tran vref_rfs find v(vref) when v(refr)=$vh fall=1
  let value = vref_rfs - $vref_dc
  set dip = "$&value"
  if $round = 0
    meas tran od0 find v(xarray.out0) at=$t_c1
    meas tran odb0 find v(xarray.outb0) at=$t_c1
    let value = (od0 - odb0)*1e3
    set outdiff_c0 = "$&value"
    meas tran od1 find v(xarray.out1) at=$t_c1
    meas tran odb1 find v(xarray.outb1) at=$t_c1
    let value = (od1 - odb1)*1e3
    set outdiff_c1 = "$&value"
    meas tran od2 find v(xarray.out2) at=$t_c1
    meas tran odb2 find v(xarray.outb2) at=$t_c1
    let value = (od2 - odb2)*1e3
    set outdiff_c2 = "$&value"
    meas tran od3 find v(xarray.out3) at=$t_c1
    meas tran odb3 find v(xarray.outb3) at=$t_c1
    let value = (od3 - odb3)*1e3
    set outdiff_c3 = "$&value"
    meas tran od4 find v(xarray.out4) at=$t_c1
    meas tran odb4 find v(xarray.outb4) at=$t_c1
    let value = (od4 - odb4)*1e3
    set outdiff_c4 = "$&value"
    meas tran od5 find v(xarray.out5) at=$t_c1
    meas tran odb5 find v(xarray.outb5) at=$t_c1
    let value = (od5 - odb5)*1e3
    set outdiff_c5 = "$&value"
    meas tran od6 find v(xarray.out6) at=$t_c1
    meas tran odb6 find v(xarray.outb6) at=$t_c1
    let value = (od6 - odb6)*1e3
    set outdiff_c6 = "$&value"
    meas tran od7 find v(xarray.out7) at=$t_c1
    meas tran odb7 find v(xarray.outb7) at=$t_c1
    let value = (od7 - odb7)*1e3
    set outdiff_c7 = "$&value"
  end

  * A read may end at one of two checkpoints, 8.25 and 9 ns into it, once every column's latch has
  * resolved and its DOUT sits at the matching rail, since neither can move again before SAE
  * falls. Otherwise it runs on and DOUT is sampled at 10 ns as before. Pausing at every time
  * point after SAE stopped a transient on convergence at ss_cold, so we pause twice at most.
  set stage = 1
  let busy = 1
  while busy
    let last = length(time) - 1
    let known = 0
    let known = known + (v(xarray.out0)[last] lt $rail_low)*(v(xarray.outb0)[last] gt $rail_high)*(v(dout0)[last] gt $rail_high)
    let known = known + (v(xarray.outb0)[last] lt $rail_low)*(v(xarray.out0)[last] gt $rail_high)*(v(dout0)[last] lt $rail_low)
    let known = known + (v(xarray.out1)[last] lt $rail_low)*(v(xarray.outb1)[last] gt $rail_high)*(v(dout1)[last] gt $rail_high)
    let known = known + (v(xarray.outb1)[last] lt $rail_low)*(v(xarray.out1)[last] gt $rail_high)*(v(dout1)[last] lt $rail_low)
    let known = known + (v(xarray.out2)[last] lt $rail_low)*(v(xarray.outb2)[last] gt $rail_high)*(v(dout2)[last] gt $rail_high)
    let known = known + (v(xarray.outb2)[last] lt $rail_low)*(v(xarray.out2)[last] gt $rail_high)*(v(dout2)[last] lt $rail_low)
    let known = known + (v(xarray.out3)[last] lt $rail_low)*(v(xarray.outb3)[last] gt $rail_high)*(v(dout3)[last] gt $rail_high)
    let known = known + (v(xarray.outb3)[last] lt $rail_low)*(v(xarray.out3)[last] gt $rail_high)*(v(dout3)[last] lt $rail_low)
    let known = known + (v(xarray.out4)[last] lt $rail_low)*(v(xarray.outb4)[last] gt $rail_high)*(v(dout4)[last] gt $rail_high)
    let known = known + (v(xarray.outb4)[last] lt $rail_low)*(v(xarray.out4)[last] gt $rail_high)*(v(dout4)[last] lt $rail_low)
    let known = known + (v(xarray.out5)[last] lt $rail_low)*(v(xarray.outb5)[last] gt $rail_high)*(v(dout5)[last] gt $rail_high)
    let known = known + (v(xarray.outb5)[last] lt $rail_low)*(v(xarray.out5)[last] gt $rail_high)*(v(dout5)[last] lt $rail_low)
    let known = known + (v(xarray.out6)[last] lt $rail_low)*(v(xarray.outb6)[last] gt $rail_high)*(v(dout6)[last] gt $rail_high)
    let known = known + (v(xarray.outb6)[last] lt $rail_low)*(v(xarray.out6)[last] gt $rail_high)*(v(dout6)[last] lt $rail_low)
    let known = known + (v(xarray.out7)[last] lt $rail_low)*(v(xarray.outb7)[last] gt $rail_high)*(v(dout7)[last] gt $rail_high)
    let known = known + (v(xarray.outb7)[last] lt $rail_low)*(v(xarray.out7)[last] gt $rail_high)*(v(dout7)[last] lt $rail_low)
    let busy = (known lt 8) and ($stage lt 3)
    if busy
      delete all
      if $stage = 1
        stop when v(clock) gt $check2
      end
      let value = $stage + 1
      set stage = "$&value"
      resume
    end
  end
  delete all
  if (known eq 8) and (time[last] lt $t_sample)
    let d0 = v(dout0)[last]
    let d1 = v(dout1)[last]
    let d2 = v(dout2)[last]
    let d3 = v(dout3)[last]
    let d4 = v(dout4)[last]
    let d5 = v(dout5)[last]
    let d6 = v(dout6)[last]
    let d7 = v(dout7)[last]
  else
    meas tran d0 find v(dout0) at=$t_sample
    meas tran d1 find v(dout1) at=$t_sample
    meas tran d2 find v(dout2) at=$t_sample
    meas tran d3 find v(dout3) at=$t_sample
    meas tran d4 find v(dout4) at=$t_sample
    meas tran d5 find v(dout5) at=$t_sample
    meas tran d6 find v(dout6) at=$t_sample
    meas tran d7 find v(dout7) at=$t_sample
  end
  if $round = 0
    set dip_low0 = $dip
    set dip_high0 = $dip
    set dip_low1 = $dip
    set dip_high1 = $dip
    set dip_low2 = $dip
    set dip_high2 = $dip
    set dip_low3 = $dip
    set dip_high3 = $dip
    set dip_low4 = $dip
    set dip_high4 = $dip
    set dip_low5 = $dip
    set dip_high5 = $dip
    set dip_low6 = $dip
    set dip_high6 = $dip
    set dip_low7 = $dip
    set dip_high7 = $dip
  end

  let middle = ($low0 + $high0)/2
  if d0 gt $vh
    set high0 = "$&middle"
    set dip_high0 = $dip
  else
    set low0 = "$&middle"
    set dip_low0 = $dip
  end
  let middle = ($low1 + $high1)/2
  if d1 gt $vh
    set high1 = "$&middle"
    set dip_high1 = $dip
  else
    set low1 = "$&middle"
    set dip_low1 = $dip
  end
  let middle = ($low2 + $high2)/2
  if d2 gt $vh
    set high2 = "$&middle"
    set dip_high2 = $dip
  else
    set low2 = "$&middle"
    set dip_low2 = $dip
  end
  let middle = ($low3 + $high3)/2
  if d3 gt $vh
    set high3 = "$&middle"
    set dip_high3 = $dip
  else
    set low3 = "$&middle"
    set dip_low3 = $dip
  end
  let middle = ($low4 + $high4)/2
  if d4 gt $vh
    set high4 = "$&middle"
    set dip_high4 = $dip
  else
    set low4 = "$&middle"
    set dip_low4 = $dip
  end
  let middle = ($low5 + $high5)/2
  if d5 gt $vh
    set high5 = "$&middle"
    set dip_high5 = $dip
  else
    set low5 = "$&middle"
    set dip_low5 = $dip
  end
  let middle = ($low6 + $high6)/2
  if d6 gt $vh
    set high6 = "$&middle"
    set dip_high6 = $dip
  else
    set low6 = "$&middle"
    set dip_low6 = $dip
  end
  let middle = ($low7 + $high7)/2
  if d7 gt $vh
    set high7 = "$&middle"
    set dip_high7 = $dip
  else
    set low7 = "$&middle"
    set dip_low7 = $dip
  end
  let value = $dip_sum + $dip
  set dip_sum = "$&value"
  let value = $round + 1
  set round = "$&value"
end

* offsets and their mean square; a column pinned at a bound shows 37.5 mV or more
let os_c0_mv = ($low0 + $high0)/2*1e3
let os_c1_mv = ($low1 + $high1)/2*1e3
let os_c2_mv = ($low2 + $high2)/2*1e3
let os_c3_mv = ($low3 + $high3)/2*1e3
let os_c4_mv = ($low4 + $high4)/2*1e3
let os_c5_mv = ($low5 + $high5)/2*1e3
let os_c6_mv = ($low6 + $high6)/2*1e3
let os_c7_mv = ($low7 + $high7)/2*1e3
let os_mean_mv = (os_c0_mv + os_c1_mv + os_c2_mv + os_c3_mv + os_c4_mv + os_c5_mv + os_c6_mv + os_c7_mv)/8
let os_ms = (os_c0_mv^2 + os_c1_mv^2 + os_c2_mv^2 + os_c3_mv^2 + os_c4_mv^2 + os_c5_mv^2 + os_c6_mv^2 + os_c7_mv^2)/8
let os_pinned = (abs(os_c0_mv) gt 37) + (abs(os_c1_mv) gt 37) + (abs(os_c2_mv) gt 37) + (abs(os_c3_mv) gt 37) + (abs(os_c4_mv) gt 37) + (abs(os_c5_mv) gt 37) + (abs(os_c6_mv) gt 37) + (abs(os_c7_mv) gt 37)
let outdiff_c0_mv = $outdiff_c0
let outdiff_c1_mv = $outdiff_c1
let outdiff_c2_mv = $outdiff_c2
let outdiff_c3_mv = $outdiff_c3
let outdiff_c4_mv = $outdiff_c4
let outdiff_c5_mv = $outdiff_c5
let outdiff_c6_mv = $outdiff_c6
let outdiff_c7_mv = $outdiff_c7

* the same trip points against VREF at each deciding read's RFS opening
let os_rfs_c0_mv = (($low0 - $dip_low0) + ($high0 - $dip_high0))/2*1e3
let os_rfs_c1_mv = (($low1 - $dip_low1) + ($high1 - $dip_high1))/2*1e3
let os_rfs_c2_mv = (($low2 - $dip_low2) + ($high2 - $dip_high2))/2*1e3
let os_rfs_c3_mv = (($low3 - $dip_low3) + ($high3 - $dip_high3))/2*1e3
let os_rfs_c4_mv = (($low4 - $dip_low4) + ($high4 - $dip_high4))/2*1e3
let os_rfs_c5_mv = (($low5 - $dip_low5) + ($high5 - $dip_high5))/2*1e3
let os_rfs_c6_mv = (($low6 - $dip_low6) + ($high6 - $dip_high6))/2*1e3
let os_rfs_c7_mv = (($low7 - $dip_low7) + ($high7 - $dip_high7))/2*1e3
let os_rfs_mean_mv = (os_rfs_c0_mv + os_rfs_c1_mv + os_rfs_c2_mv + os_rfs_c3_mv + os_rfs_c4_mv + os_rfs_c5_mv + os_rfs_c6_mv + os_rfs_c7_mv)/8
let vref_dip_mv = $dip_sum/5*1e3
print os_ms os_pinned os_c0_mv os_c1_mv os_c2_mv os_c3_mv os_c4_mv os_c5_mv os_c6_mv os_c7_mv
print os_mean_mv os_rfs_mean_mv vref_dip_mv
print os_rfs_c0_mv os_rfs_c1_mv os_rfs_c2_mv os_rfs_c3_mv os_rfs_c4_mv os_rfs_c5_mv os_rfs_c6_mv os_rfs_c7_mv
print outdiff_c0_mv outdiff_c1_mv outdiff_c2_mv outdiff_c3_mv outdiff_c4_mv outdiff_c5_mv outdiff_c6_mv outdiff_c7_mv
.endc
.end
