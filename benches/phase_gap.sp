phase_drv break-before-make gaps through one read and the next PRE

* A 1 TOhm shunt on every node, as in the offset bench: at the first iteration the bitlines
* hang on devices still off, and the operating point failed at tt on the drawn array with the
* 2 um latch devices without it.
.options rshunt=1e12

* supply through 1 Ohm and 1 nH
Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 1n
Vhalf half 0 {vdd/2}

* The routed sequencer drives the enables, started awake at the 5/12 tap so that RD reads on
* the CLK edge at 0.5 ns and again at 10.5 ns. Its outputs reach phase_drv through the wire of
* the macro. The wrapper carries the macro's instance names, which the awake state refers to.
.param refsel=3
.include ../build/sa_seq_awake.ic
VCLK clk_s 0 pulse(0 {vdd} 0.475n 50p 50p 1.2n 2.5n)
RCLK clk_s clk 50
VRD rd_s 0 {vdd}
RRD rd_s rd 50
VPD pd 0 0
VR0 refsel0 0 {vdd*(refsel-2*floor(refsel/2))}
VR1 refsel1 0 {vdd*floor(refsel/2)}

.subckt sequencer CLK RD PD REFSEL0 REFSEL1 PREI_EN PREO_EN BIAS_EN CAN_EN REFR_EN REFB_EN ISO_EN
+ SAE_EN LATRST VDD VSS
XSEQ CLK RD PD VSS VSS VSS VSS VSS VSS REFSEL0 REFSEL1
+ PREI_EN_S PREO_EN_S BIAS_EN_S CAN_EN_S REFR_EN_S REFB_EN_S ISO_EN_S SAE_EN_S LATRST EN BOOST PARK
+ VSEL0 VSEL1 VSEL2 VSEL3 BSEL0 BSEL1 BSEL2 BSEL3 READY VDD VSS sa_seq
RW_PREI PREI_EN_S PREI_EN 15
CW_PREI PREI_EN VSS 4f
RW_PREO PREO_EN_S PREO_EN 15
CW_PREO PREO_EN VSS 4f
RW_BIAS BIAS_EN_S BIAS_EN 15
CW_BIAS BIAS_EN VSS 4f
RW_CAN CAN_EN_S CAN_EN 15
CW_CAN CAN_EN VSS 4f
RW_REFR REFR_EN_S REFR_EN 15
CW_REFR REFR_EN VSS 4f
RW_REFB REFB_EN_S REFB_EN 15
CW_REFB REFB_EN VSS 4f
RW_ISO ISO_EN_S ISO_EN 15
CW_ISO ISO_EN VSS 4f
RW_SAE SAE_EN_S SAE_EN 15
CW_SAE SAE_EN VSS 4f
.ends

XMAC clk rd pd refsel0 refsel1 prei_en preo_en bias_en can_en refr_en refb_en iso_en sae_en latrst
+ vdd 0 sequencer

Xdut prei_en preo_en bias_en can_en refr_en refb_en iso_en sae_en preib preob bias can canb
+ refr refrb refb refbb iso isob sae vdd 0 phase_drv

* The lines drive the array itself, so its gates and wiring are the load (extracted where the
* array is drawn). Its bitlines sit on 10 kOhm cells at VREF, and VREF and VBIAS come from
* sources with the ladder's tap resistance.
.param vref_nom={vdd*5/12}
Vref_src vref_src 0 {vref_nom}
Rref_src vref_src vref 2.3k
Cref vref 0 8p
Vbias_src vbias_src 0 {vdd*4/12}
Rbias_src vbias_src vbias 5k
Cbias_line vbias 0 7p
.include cellmodel.inc
Vsl sl 0 {vref_nom}
Xcell0 sl bl0 vdd 0 cellmodel r=10k
Xcell1 sl bl1 vdd 0 cellmodel r=10k
Xcell2 sl bl2 vdd 0 cellmodel r=10k
Xcell3 sl bl3 vdd 0 cellmodel r=10k
Xcell4 sl bl4 vdd 0 cellmodel r=10k
Xcell5 sl bl5 vdd 0 cellmodel r=10k
Xcell6 sl bl6 vdd 0 cellmodel r=10k
Xcell7 sl bl7 vdd 0 cellmodel r=10k
Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vref vbias preib preob bias can canb refr refrb refb refbb
+ iso isob sae latrst dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sa_array

.control
set num_threads=1
option reltol=1e-4
save half clk sae_en preib preob bias can canb refr refrb refb refbb iso isob sae
tran 5p 13.8n 0 10p
let vh = v(half)[0]

* Each switch's off time is the later of its lines' 50% crossings, its on time the earlier.
* Sentinels make a gap large and negative when a crossing is missing. Each window opens at its
* CLK edge and runs 2 ns, the longest CLK-to-line delay with margin.
let off = 1
let on = -1

* PRE to C1 (1.75 ns and 11.75 ns)
let a1 = 1
let a2 = 1
let a3 = -1
let a4 = -1
let b1 = 1
let b2 = 1
let b3 = -1
let b4 = -1
meas tran a1 when v(preib)=$&vh rise=1 from=1.7n to=3.7n
meas tran a2 when v(preob)=$&vh rise=1 from=1.7n to=3.7n
meas tran a3 when v(can)=$&vh rise=1 from=1.7n to=3.7n
meas tran a4 when v(canb)=$&vh fall=1 from=1.7n to=3.7n
meas tran b1 when v(preib)=$&vh rise=1 from=11.7n to=13.7n
meas tran b2 when v(preob)=$&vh rise=1 from=11.7n to=13.7n
meas tran b3 when v(can)=$&vh rise=1 from=11.7n to=13.7n
meas tran b4 when v(canb)=$&vh fall=1 from=11.7n to=13.7n
let g1 = a3
if a4 lt g1
  let g1 = a4
end
let g1 = g1 - a1
if a2 gt a1
  let g1 = g1 + a1 - a2
end
let g2 = b3
if b4 lt g2
  let g2 = b4
end
let g2 = g2 - b1
if b2 gt b1
  let g2 = g2 + b1 - b2
end
let gap_pre_can_ps = g1*1e12
if g2 lt g1
  let gap_pre_can_ps = g2*1e12
end

* C1 to C2A (4.25 ns)
let c1 = 1
let c2 = 1
let c3 = 1
let c4 = -1
let c5 = -1
let c6 = -1
let c7 = -1
let c8 = -1
meas tran c1 when v(can)=$&vh fall=1 from=4.2n to=6.2n
meas tran c2 when v(canb)=$&vh rise=1 from=4.2n to=6.2n
meas tran c3 when v(bias)=$&vh fall=1 from=4.2n to=6.2n
meas tran c4 when v(refr)=$&vh rise=1 from=4.2n to=6.2n
meas tran c5 when v(refrb)=$&vh fall=1 from=4.2n to=6.2n
meas tran c6 when v(refb)=$&vh rise=1 from=4.2n to=6.2n
meas tran c7 when v(refbb)=$&vh fall=1 from=4.2n to=6.2n
meas tran c8 when v(preob)=$&vh fall=1 from=4.2n to=6.2n
let offcan = c1
if c2 gt offcan
  let offcan = c2
end
let onrefr = c4
if c5 lt onrefr
  let onrefr = c5
end
let onrefb = c6
if c7 lt onrefb
  let onrefb = c7
end
let gap_can_refb_ps = (onrefb - offcan)*1e12
let gap_can_refr_ps = (onrefr - offcan)*1e12
let gap_can_preo_ps = (c8 - offcan)*1e12
let gap_bias_refb_ps = (onrefb - c3)*1e12
let gap_bias_refr_ps = (onrefr - c3)*1e12
let gap_bias_preo_ps = (c8 - c3)*1e12

* C2A to C2B (5.5 ns)
let d1 = 1
let d2 = 1
let d3 = -1
let d4 = -1
meas tran d1 when v(refb)=$&vh fall=1 from=5.45n to=7.45n
meas tran d2 when v(refbb)=$&vh rise=1 from=5.45n to=7.45n
meas tran d3 when v(iso)=$&vh rise=1 from=5.45n to=7.45n
meas tran d4 when v(isob)=$&vh fall=1 from=5.45n to=7.45n
let offrefb = d1
if d2 gt offrefb
  let offrefb = d2
end
let oniso = d3
if d4 lt oniso
  let oniso = d4
end
let gap_refb_iso_ps = (oniso - offrefb)*1e12

* C2B to SAE (6.75 ns)
let e1 = 1
let e2 = 1
let e3 = 1
let e4 = 1
let e5 = 1
let e6 = -1
let e7 = 1
meas tran e1 when v(iso)=$&vh fall=1 from=6.7n to=8.7n
meas tran e2 when v(isob)=$&vh rise=1 from=6.7n to=8.7n
meas tran e3 when v(refr)=$&vh fall=1 from=6.7n to=8.7n
meas tran e4 when v(refrb)=$&vh rise=1 from=6.7n to=8.7n
meas tran e5 when v(preob)=$&vh rise=1 from=6.7n to=8.7n
meas tran e6 when v(sae)=$&vh rise=1 from=6.7n to=8.7n
meas tran e7 when v(sae_en)=$&vh rise=1 from=6.7n to=8.7n
let offiso = e1
if e2 gt offiso
  let offiso = e2
end
let offrefr = e3
if e4 gt offrefr
  let offrefr = e4
end
let gap_iso_sae_ps = (e6 - offiso)*1e12
let gap_refr_sae_ps = (e6 - offrefr)*1e12
let gap_preo_sae_ps = (e6 - e5)*1e12
meas tran e8 when v(clk)=$&vh fall=1 from=6.5n to=7n
let t_sae_ns = (e6 - e7)*1e9
let clk_to_sae_ns = (e6 - e8)*1e9
if e7 gt 0.5
  let t_sae_ns = 1e6
end
if e6 lt 0
  let t_sae_ns = 1e6
end

* SAE to the next PRE (10.5 ns)
let f1 = 1
let f2 = -1
let f3 = -1
let f4 = -1
meas tran f1 when v(sae)=$&vh fall=1 from=10.45n to=12.45n
meas tran f2 when v(preib)=$&vh fall=1 from=10.45n to=12.45n
meas tran f3 when v(preob)=$&vh fall=1 from=10.45n to=12.45n
meas tran f4 when v(bias)=$&vh rise=1 from=10.45n to=12.45n
let onpre = f2
if f3 lt onpre
  let onpre = f3
end
let gap_sae_pre_ps = (onpre - f1)*1e12
let gap_sae_bias_ps = (f4 - f1)*1e12

let gap_min_ps = gap_pre_can_ps
foreach g gap_can_refb_ps gap_can_refr_ps gap_can_preo_ps gap_bias_refb_ps gap_bias_refr_ps gap_bias_preo_ps gap_refb_iso_ps gap_iso_sae_ps gap_refr_sae_ps gap_preo_sae_ps gap_sae_pre_ps gap_sae_bias_ps
  if $g lt gap_min_ps
    let gap_min_ps = $g
  end
end

print gap_min_ps gap_pre_can_ps gap_can_refb_ps gap_can_refr_ps gap_can_preo_ps gap_bias_refb_ps gap_bias_refr_ps gap_bias_preo_ps gap_refb_iso_ps gap_iso_sae_ps gap_refr_sae_ps gap_preo_sae_ps gap_sae_pre_ps gap_sae_bias_ps t_sae_ns clk_to_sae_ns
.endc

.end
