* array_read: two back-to-back reads of one pattern at 60 mV on the array alone, source phases
.param refsel=3
.param ratio={refsel==3 ? 5/12 : (refsel+1)/12}
.param bias_ratio={refsel==0 ? 0 : refsel==3 ? 4/12 : refsel/12}
.param dv=60m
.param t0=1n tr=50p gap=150p

VDD vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* VREF and VBIAS as the ladders present them
VREFS vref_s 0 {vdd*ratio}
RREFS vref_s vref 3k
CREF vref 0 8p
VBIASS vbias_s 0 {vdd*bias_ratio}
RBIASS vbias_s vbias 3k
CBIAS vbias 0 7p

* cells 10k, 10k, 100k, 100k repeated; even columns read 1, odd ones 0
.include cellmodel.inc
VSL0 sl0 0 {vdd*ratio+dv}
XCELL0 sl0 bl0 vdd 0 cellmodel r=10k
VSL1 sl1 0 {vdd*ratio-dv}
XCELL1 sl1 bl1 vdd 0 cellmodel r=10k
VSL2 sl2 0 {vdd*ratio+dv}
XCELL2 sl2 bl2 vdd 0 cellmodel r=100k
VSL3 sl3 0 {vdd*ratio-dv}
XCELL3 sl3 bl3 vdd 0 cellmodel r=100k
VSL4 sl4 0 {vdd*ratio+dv}
XCELL4 sl4 bl4 vdd 0 cellmodel r=10k
VSL5 sl5 0 {vdd*ratio-dv}
XCELL5 sl5 bl5 vdd 0 cellmodel r=10k
VSL6 sl6 0 {vdd*ratio+dv}
XCELL6 sl6 bl6 vdd 0 cellmodel r=100k
VSL7 sl7 0 {vdd*ratio-dv}
XCELL7 sl7 bl7 vdd 0 cellmodel r=100k
.ic v(bl0)={vdd*ratio+dv} v(bl1)={vdd*ratio-dv} v(bl2)={vdd*ratio+dv} v(bl3)={vdd*ratio-dv}
+ v(bl4)={vdd*ratio+dv} v(bl5)={vdd*ratio-dv} v(bl6)={vdd*ratio+dv} v(bl7)={vdd*ratio-dv}

XARRAY bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vref vbias preib preob bias can canb refr refrb refb refbb
+ iso isob sae latrst dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sa_array

* DOUT loads: a buffer's input stage and 10 fF
.subckt doutload A VDD VSS
XMN y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
CL A VSS 10f
.ends
XLD0 dout0 vdd 0 doutload
XLD1 dout1 vdd 0 doutload
XLD2 dout2 vdd 0 doutload
XLD3 dout3 vdd 0 doutload
XLD4 dout4 vdd 0 doutload
XLD5 dout5 vdd 0 doutload
XLD6 dout6 vdd 0 doutload
XLD7 dout7 vdd 0 doutload

* phase lines of two reads from t0, 10 ns apart, every turn-on edge a gap after its boundary
.param t1={t0+10n}
Vpreib preib_s 0 PWL(0 0 {t0+1.25n} 0 {t0+1.25n+tr} {vdd} {t1-tr} {vdd} {t1} 0
+ {t1+1.25n} 0 {t1+1.25n+tr} {vdd})
Vpreob preob_s 0 PWL(0 0 {t0+1.25n} 0 {t0+1.25n+tr} {vdd} {t0+3.75n+gap} {vdd} {t0+3.75n+gap+tr} 0
+ {t0+6.25n} 0 {t0+6.25n+tr} {vdd} {t1-tr} {vdd} {t1} 0 {t1+1.25n} 0 {t1+1.25n+tr} {vdd}
+ {t1+3.75n+gap} {vdd} {t1+3.75n+gap+tr} 0 {t1+6.25n} 0 {t1+6.25n+tr} {vdd})
Vbias bias_s 0 PWL(0 {vdd} {t0+3.75n} {vdd} {t0+3.75n+tr} 0 {t1-tr} 0 {t1} {vdd}
+ {t1+3.75n} {vdd} {t1+3.75n+tr} 0)
Vcan can_s 0 PWL(0 0 {t0+1.25n+gap} 0 {t0+1.25n+gap+tr} {vdd} {t0+3.75n} {vdd} {t0+3.75n+tr} 0
+ {t1+1.25n+gap} 0 {t1+1.25n+gap+tr} {vdd} {t1+3.75n} {vdd} {t1+3.75n+tr} 0)
Vcanb canb_s 0 PWL(0 {vdd} {t0+1.25n+gap} {vdd} {t0+1.25n+gap+tr} 0 {t0+3.75n} 0 {t0+3.75n+tr} {vdd}
+ {t1+1.25n+gap} {vdd} {t1+1.25n+gap+tr} 0 {t1+3.75n} 0 {t1+3.75n+tr} {vdd})
Vrefr refr_s 0 PWL(0 0 {t0+3.75n+gap} 0 {t0+3.75n+gap+tr} {vdd} {t0+6.25n} {vdd} {t0+6.25n+tr} 0
+ {t1+3.75n+gap} 0 {t1+3.75n+gap+tr} {vdd} {t1+6.25n} {vdd} {t1+6.25n+tr} 0)
Vrefrb refrb_s 0 PWL(0 {vdd} {t0+3.75n+gap} {vdd} {t0+3.75n+gap+tr} 0 {t0+6.25n} 0 {t0+6.25n+tr} {vdd}
+ {t1+3.75n+gap} {vdd} {t1+3.75n+gap+tr} 0 {t1+6.25n} 0 {t1+6.25n+tr} {vdd})
Vrefb refb_s 0 PWL(0 0 {t0+3.75n+gap} 0 {t0+3.75n+gap+tr} {vdd} {t0+5n} {vdd} {t0+5n+tr} 0
+ {t1+3.75n+gap} 0 {t1+3.75n+gap+tr} {vdd} {t1+5n} {vdd} {t1+5n+tr} 0)
Vrefbb refbb_s 0 PWL(0 {vdd} {t0+3.75n+gap} {vdd} {t0+3.75n+gap+tr} 0 {t0+5n} 0 {t0+5n+tr} {vdd}
+ {t1+3.75n+gap} {vdd} {t1+3.75n+gap+tr} 0 {t1+5n} 0 {t1+5n+tr} {vdd})
Viso iso_s 0 PWL(0 0 {t0+5n+gap} 0 {t0+5n+gap+tr} {vdd} {t0+6.25n} {vdd} {t0+6.25n+tr} 0
+ {t1+5n+gap} 0 {t1+5n+gap+tr} {vdd} {t1+6.25n} {vdd} {t1+6.25n+tr} 0)
Visob isob_s 0 PWL(0 {vdd} {t0+5n+gap} {vdd} {t0+5n+gap+tr} 0 {t0+6.25n} 0 {t0+6.25n+tr} {vdd}
+ {t1+5n+gap} {vdd} {t1+5n+gap+tr} 0 {t1+6.25n} 0 {t1+6.25n+tr} {vdd})
Vsae sae_s 0 PWL(0 0 {t0+6.25n+gap} 0 {t0+6.25n+gap+tr} {vdd} {t1-gap-tr} {vdd} {t1-gap} 0
+ {t1+6.25n+gap} 0 {t1+6.25n+gap+tr} {vdd} {t1+10n-gap-tr} {vdd} {t1+10n-gap} 0)
Vlatrst latrst_s 0 PWL(0 {vdd} {t0-0.4n} {vdd} {t0-0.4n+tr} 0)
Rpreib preib_s preib 50
Rpreob preob_s preob 50
Rbias bias_s bias 50
Rcan can_s can 50
Rcanb canb_s canb 50
Rrefr refr_s refr 50
Rrefrb refrb_s refrb 50
Rrefb refb_s refb 50
Rrefbb refbb_s refbb 50
Riso iso_s iso 50
Risob isob_s isob 50
Rsae sae_s sae 50
Rlatrst latrst_s latrst 50

Vt0 t0n 0 {t0}

.control
set num_threads=1
save mid t0n sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xarray.out0 xarray.out1 xarray.out2 xarray.out3 xarray.out4 xarray.out5 xarray.out6 xarray.out7
+ xarray.outb0 xarray.outb1 xarray.outb2 xarray.outb3 xarray.outb4 xarray.outb5 xarray.outb6 xarray.outb7
tran 5p 21.2n

* DOUT just before each following SAE, latch decision near the end of each SAE
let half = v(mid)[0]
let start = v(t0n)[0]
let t_dout1 = start + 16n
let t_dout2 = start + 20.15n
let t_latch1 = start + 9.7n
let t_latch2 = start + 19.7n
let t_sae = start + 6.25n + 150p + 25p
let errors = 0
let t_sense = 0
let column = 0
repeat 8
  set c = "$&column"
  let expected = (column - 2*floor(column/2)) eq 0
  meas tran d1 find v(dout$c) at=$&t_dout1
  meas tran d2 find v(dout$c) at=$&t_dout2
  meas tran o1 find v(xarray.out$c) at=$&t_latch1
  meas tran ob1 find v(xarray.outb$c) at=$&t_latch1
  meas tran o2 find v(xarray.out$c) at=$&t_latch2
  meas tran ob2 find v(xarray.outb$c) at=$&t_latch2
  let errors = errors + ((d1 gt half) ne expected) + ((d2 gt half) ne expected)
  let errors = errors + ((ob1 gt o1) ne expected) + ((ob2 gt o2) ne expected)
  let split = abs(v(xarray.out$c) - v(xarray.outb$c))
  meas tran resolved when split=$&half cross=1 from=$&t_sae
  let t_sense = t_sense + (resolved - t_sae - t_sense)*((resolved - t_sae) gt t_sense)
  let column = column + 1
end
* first read, SAE at half swing to the outputs half a supply apart, worst column
let t_sense_ns = t_sense * 1e9
print errors t_sense_ns
.endc
.end
