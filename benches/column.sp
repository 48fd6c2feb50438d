* column bench: one read of each value on two columns, then offset by bisection
.include ../cells/sa_column.sp
.include ../cells/bl_switch.sp
.include ../cells/out_latch.sp

.param refsel=3
.param tapv={refsel==0 ? 1 : refsel==1 ? 2 : refsel==2 ? 3 : 5}
.param tapb={refsel==0 ? 0 : refsel==1 ? 1 : refsel==2 ? 2 : 4}
.param dv=60m
.param t0=0.25n tr=50p gap=150p

* supply and level references for the control script
VDD VDD 0 {vdd}
Vlevel_ref vref_ideal 0 {vdd*tapv/12}
Vlevel_lo lo 0 {0.1*vdd}
Vlevel_mid mid 0 {0.5*vdd}
Vlevel_hi hi 0 {0.9*vdd}

* VREF and VBIAS as the ladder presents them
Vladder_ref vref_src 0 {vdd*tapv/12}
Rladder_ref vref_src VREF 3k
Cref VREF 0 2p
Vladder_bias vbias_src 0 {vdd*tapb/12}
Rladder_bias vbias_src VBIAS 3k
Cbias VBIAS 0 2p

* cells: column a reads a 1, column b a 0
VSLA sla 0 {vdd*tapv/12+dv}
Rcella sla cella 10k
XMacca cella VDD BLA 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cbla BLA 0 200f
VSLB slb 0 {vdd*tapv/12-dv}
Rcellb slb cellb 10k
XMaccb cellb VDD BLB 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cblb BLB 0 200f

* columns, with column a's amplifier ground on its own source to see the input current
XSWA BLA BLSA RFSA VREF VBIAS BIAS REFR REFRB REFB REFBB ISO ISOB VDD 0 bl_switch
XSAA BLSA RFSA PREIB PREOB CAN CANB SAE OUTA OUTBA VDD VSSA sa_column
XOLA OUTA OUTBA SAE LATRST CAN DOUTA VDD 0 out_latch
Vssa VSSA 0 0
XSWB BLB BLSB RFSB VREF VBIAS BIAS REFR REFRB REFB REFBB ISO ISOB VDD 0 bl_switch
XSAB BLSB RFSB PREIB PREOB CAN CANB SAE OUTB OUTBB VDD 0 sa_column
XOLB OUTB OUTBB SAE LATRST CAN DOUTB VDD 0 out_latch

* DOUT loads: sg13g2_buf_1 input stage, 10 fF and 5 fF of wire
XMLAN la DOUTA 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XMLAP la DOUTA VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Cla DOUTA 0 15f
XMLBN lb DOUTB 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XMLBP lb DOUTB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Clb DOUTB 0 15f

* the output latches start opposite to the value they must read
.ic v(xola.q)=0 v(xolb.qb)=0

* phase lines, break-before-make: every turn-on edge comes a gap after the phase boundary
Vpreib preib_s 0 PWL(0 0 {t0+1.25n} 0 {t0+1.25n+tr} {vdd})
Vpreob preob_s 0 PWL(0 0 {t0+1.25n} 0 {t0+1.25n+tr} {vdd} {t0+3.75n+gap} {vdd} {t0+3.75n+gap+tr} 0
+ {t0+6.25n} 0 {t0+6.25n+tr} {vdd})
Vbias bias_s 0 PWL(0 {vdd} {t0+3.75n} {vdd} {t0+3.75n+tr} 0)
Vcan can_s 0 PWL(0 0 {t0+1.25n+gap} 0 {t0+1.25n+gap+tr} {vdd} {t0+3.75n} {vdd} {t0+3.75n+tr} 0)
Vcanb canb_s 0 PWL(0 {vdd} {t0+1.25n+gap} {vdd} {t0+1.25n+gap+tr} 0 {t0+3.75n} 0 {t0+3.75n+tr} {vdd})
Vrefr refr_s 0 PWL(0 0 {t0+3.75n+gap} 0 {t0+3.75n+gap+tr} {vdd} {t0+6.25n} {vdd} {t0+6.25n+tr} 0)
Vrefrb refrb_s 0 PWL(0 {vdd} {t0+3.75n+gap} {vdd} {t0+3.75n+gap+tr} 0 {t0+6.25n} 0 {t0+6.25n+tr} {vdd})
Vrefb refb_s 0 PWL(0 0 {t0+3.75n+gap} 0 {t0+3.75n+gap+tr} {vdd} {t0+5n} {vdd} {t0+5n+tr} 0)
Vrefbb refbb_s 0 PWL(0 {vdd} {t0+3.75n+gap} {vdd} {t0+3.75n+gap+tr} 0 {t0+5n} 0 {t0+5n+tr} {vdd})
Viso iso_s 0 PWL(0 0 {t0+5n+gap} 0 {t0+5n+gap+tr} {vdd} {t0+6.25n} {vdd} {t0+6.25n+tr} 0)
Visob isob_s 0 PWL(0 {vdd} {t0+5n+gap} {vdd} {t0+5n+gap+tr} 0 {t0+6.25n} 0 {t0+6.25n+tr} {vdd})
Vsae sae_s 0 PWL(0 0 {t0+6.25n+gap} 0 {t0+6.25n+gap+tr} {vdd} {t0+10n} {vdd} {t0+10n+tr} 0)
Vlatrst latrst_s 0 0
Rpreib preib_s PREIB 50
Rpreob preob_s PREOB 50
Rbias bias_s BIAS 50
Rcan can_s CAN 50
Rcanb canb_s CANB 50
Rrefr refr_s REFR 50
Rrefrb refrb_s REFRB 50
Rrefb refb_s REFB 50
Rrefbb refbb_s REFBB 50
Riso iso_s ISO 50
Risob isob_s ISOB 50
Rsae sae_s SAE 50
Rlatrst latrst_s LATRST 50

.option method=gear reltol=1e-4

.control
set num_threads=1
save sae outa outba outb outbb douta doutb i(vssa) vref lo mid hi vref_ideal

* read of each value
tran 5p 10.6n
let vddv = v(hi)[0]/0.9
let vr = v(vref_ideal)[0]
set vddv = "$&vddv"
set vr = "$&vr"
let lo_v = v(lo)[0]
let hi_v = v(hi)[0]
let tsae = vecmin(time * (v(sae) gt v(mid)) + (v(sae) le v(mid)))
let after = time gt tsae
let ta_fall = vecmin(time * (after and (v(outa) lt lo_v)) + 1 - (after and (v(outa) lt lo_v)))
let ta_back = vecmax(time * (after and (v(outba) lt hi_v)))
let tb_fall = vecmin(time * (after and (v(outbb) lt lo_v)) + 1 - (after and (v(outbb) lt lo_v)))
let tb_back = vecmax(time * (after and (v(outb) lt hi_v)))
let t_sense1_ns = ((ta_fall + ta_back + abs(ta_fall - ta_back)) / 2 - tsae) * 1e9
let t_sense0_ns = ((tb_fall + tb_back + abs(tb_fall - tb_back)) / 2 - tsae) * 1e9
* end of cancel 1 is t0 + 3.75 ns
let tc1 = 0.25n + 3.74n
let tsx = tsae + 100p
meas tran i_c1 find i(vssa) at=$&tc1
meas tran i_sae find i(vssa) at=$&tsx
let outdiff = v(outa) - v(outba)
meas tran od_c1 find outdiff at=$&tc1
meas tran da find v(douta) at=10.5n
meas tran db find v(doutb) at=10.5n
let i_in_c1_ua = i_c1 / 2 * 1e6
let i_in_sae_ua = i_sae / 2 * 1e6
let outdiff_c1_mv = od_c1 * 1000
let dout1 = da gt ($vddv / 2)
let dout0 = db gt ($vddv / 2)
let errors = (1 - dout1) + dout0
print t_sense1_ns t_sense0_ns i_in_c1_ua i_in_sae_ua dout1 dout0 errors outdiff_c1_mv

* offset of each column by bisection of its SL, read at the end of SAE
* Seven reads over +-50 mV leave 0.8 mV of resolution.
set lowa = -0.05
set higha = 0.05
set lowb = -0.05
set highb = 0.05
repeat 7
  let mida = ($lowa + $higha) / 2
  let midb = ($lowb + $highb) / 2
  let sla = $vr + mida
  let slb = $vr + midb
  set mida = "$&mida"
  set midb = "$&midb"
  alter vsla dc = $&sla
  alter vslb dc = $&slb
  tran 10p 10.1n
  let diffa = v(outba) - v(outa)
  let diffb = v(outbb) - v(outb)
  meas tran deca find diffa at=9.9n
  meas tran decb find diffb at=9.9n
  if deca gt 0
    set higha = $mida
  else
    set lowa = $mida
  end
  if decb gt 0
    set highb = $midb
  else
    set lowb = $midb
  end
  destroy all
end
let os_mv = ($lowa + $higha) / 2 * 1000
let os2_mv = ($lowb + $highb) / 2 * 1000
print os_mv os2_mv
.endc

.end
