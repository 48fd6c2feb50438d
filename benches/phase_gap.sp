phase_drv break-before-make gaps through one read and the next PRE

* supply through 1 Ohm and 1 nH
Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 1n
Vhalf half 0 {vdd/2}

* Enables as the sequencer drives them, read at 0.5 ns (T = 2.5 ns) and the next one at 10.5 ns,
* each through 50 Ohm with 50 ps edges. Every enable that changes at a phase boundary changes
* at the same instant, as from one bank of flops.
Vpi pi_s 0 PWL(0 {vdd} 1.75n {vdd} 1.8n 0 10.5n 0 10.55n {vdd} 11.75n {vdd} 11.8n 0)
Vpo po_s 0 PWL(0 {vdd} 1.75n {vdd} 1.8n 0 4.25n 0 4.3n {vdd} 6.75n {vdd} 6.8n 0 10.5n 0 10.55n {vdd} 11.75n {vdd} 11.8n 0)
Vbi bi_s 0 PWL(0 {vdd} 4.25n {vdd} 4.3n 0 10.5n 0 10.55n {vdd})
Vca ca_s 0 PWL(0 0 1.75n 0 1.8n {vdd} 4.25n {vdd} 4.3n 0 11.75n 0 11.8n {vdd})
Vrr rr_s 0 PWL(0 0 4.25n 0 4.3n {vdd} 6.75n {vdd} 6.8n 0)
Vrb rb_s 0 PWL(0 0 4.25n 0 4.3n {vdd} 5.5n {vdd} 5.55n 0)
Vis is_s 0 PWL(0 0 5.5n 0 5.55n {vdd} 6.75n {vdd} 6.8n 0)
Vsa sa_s 0 PWL(0 0 6.75n 0 6.8n {vdd} 10.5n {vdd} 10.55n 0)
Rpi pi_s prei_en 50
Rpo po_s preo_en 50
Rbi bi_s bias_en 50
Rca ca_s can_en 50
Rrr rr_s refr_en 50
Rrb rb_s refb_en 50
Ris is_s iso_en 50
Rsa sa_s sae_en 50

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
Vlatrst latrst 0 0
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
option method=gear reltol=1e-4
save half sae_en preib preob bias can canb refr refrb refb refbb iso isob sae
tran 2p 13n 0 5p
let vh = v(half)[0]

* Each switch's off time is the later of its lines' 50% crossings, its on time the earlier.
* Sentinels make a gap large and negative when a crossing is missing.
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
meas tran a1 when v(preib)=$&vh rise=1 from=1.7n to=3.5n
meas tran a2 when v(preob)=$&vh rise=1 from=1.7n to=3.5n
meas tran a3 when v(can)=$&vh rise=1 from=1.7n to=3.5n
meas tran a4 when v(canb)=$&vh fall=1 from=1.7n to=3.5n
meas tran b1 when v(preib)=$&vh rise=1 from=11.7n to=13n
meas tran b2 when v(preob)=$&vh rise=1 from=11.7n to=13n
meas tran b3 when v(can)=$&vh rise=1 from=11.7n to=13n
meas tran b4 when v(canb)=$&vh fall=1 from=11.7n to=13n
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
meas tran c1 when v(can)=$&vh fall=1 from=4.2n to=5.4n
meas tran c2 when v(canb)=$&vh rise=1 from=4.2n to=5.4n
meas tran c3 when v(bias)=$&vh fall=1 from=4.2n to=5.4n
meas tran c4 when v(refr)=$&vh rise=1 from=4.2n to=5.4n
meas tran c5 when v(refrb)=$&vh fall=1 from=4.2n to=5.4n
meas tran c6 when v(refb)=$&vh rise=1 from=4.2n to=5.4n
meas tran c7 when v(refbb)=$&vh fall=1 from=4.2n to=5.4n
meas tran c8 when v(preob)=$&vh fall=1 from=4.2n to=5.4n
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
meas tran d1 when v(refb)=$&vh fall=1 from=5.45n to=6.7n
meas tran d2 when v(refbb)=$&vh rise=1 from=5.45n to=6.7n
meas tran d3 when v(iso)=$&vh rise=1 from=5.45n to=6.7n
meas tran d4 when v(isob)=$&vh fall=1 from=5.45n to=6.7n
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
meas tran e1 when v(iso)=$&vh fall=1 from=6.7n to=8.5n
meas tran e2 when v(isob)=$&vh rise=1 from=6.7n to=8.5n
meas tran e3 when v(refr)=$&vh fall=1 from=6.7n to=8.5n
meas tran e4 when v(refrb)=$&vh rise=1 from=6.7n to=8.5n
meas tran e5 when v(preob)=$&vh rise=1 from=6.7n to=8.5n
meas tran e6 when v(sae)=$&vh rise=1 from=6.7n to=8.5n
meas tran e7 when v(sae_en)=$&vh rise=1 from=6.7n to=8.5n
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
let t_sae_ns = (e6 - e7)*1e9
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
meas tran f1 when v(sae)=$&vh fall=1 from=10.45n to=11.7n
meas tran f2 when v(preib)=$&vh fall=1 from=10.45n to=11.7n
meas tran f3 when v(preob)=$&vh fall=1 from=10.45n to=11.7n
meas tran f4 when v(bias)=$&vh rise=1 from=10.45n to=11.7n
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

print gap_min_ps gap_pre_can_ps gap_can_refb_ps gap_can_refr_ps gap_can_preo_ps gap_bias_refb_ps gap_bias_refr_ps gap_bias_preo_ps gap_refb_iso_ps gap_iso_sae_ps gap_refr_sae_ps gap_preo_sae_ps gap_sae_pre_ps gap_sae_bias_ps t_sae_ns
.endc

.end
