* switch bench: bitline switch on-resistance and BLS settling at the top of the ranges
.include ../cells/bl_switch.sp
.include ../cells/sa_column.sp

.param refsel=3
.param tapv={refsel==0 ? 1 : refsel==1 ? 2 : refsel==2 ? 3 : 5}
.param tapb={refsel==0 ? 0 : refsel==1 ? 1 : refsel==2 ? 2 : 4}
.param t0=0.25n tr=50p gap=150p
.param bltop=0.61 vreftop=0.55 vbiastop=0.44 probe=10m

VDD VDD 0 {vdd}

* read with the bitline at the top of its range
Vladder_ref vref_src 0 {vdd*tapv/12}
Rladder_ref vref_src VREF 3k
Cref VREF 0 2p
Vladder_bias vbias_src 0 {vdd*tapb/12}
Rladder_bias vbias_src VBIAS 3k
Cbias VBIAS 0 2p
VSL sl 0 {bltop}
Rcell sl cell 10k
XMacc cell VDD BL 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cbl BL 0 200f
XSW BL BLS RFS VREF VBIAS BIAS REFR REFRB REFB REFBB ISO ISOB VDD 0 bl_switch
XSA BLS RFS PREIB PREOB CAN CANB SAE OUT OUTB VDD 0 sa_column

* on-resistance probes, one gate closed in each, both sides forced a little below the far end
Vp_bl p_bl 0 {bltop}
Vp_ref p_ref 0 {vreftop}
Vp_bias p_bias 0 {vbiastop}
Vp_on p_on 0 {vdd}
XPI p_bl pi_bls pi_rfs p_ref p_bias 0 0 VDD 0 VDD p_on 0 VDD 0 bl_switch
Vpi_bls pi_bls 0 {bltop-probe}
Vpi_rfs pi_rfs 0 {bltop-probe}
XPB p_bl pb_bls pb_rfs p_ref p_bias 0 0 VDD p_on 0 0 VDD VDD 0 bl_switch
Vpb_bls pb_bls 0 {vreftop-probe}
Vpb_rfs pb_rfs 0 {vreftop-probe}
XPR p_bl pr_bls pr_rfs p_ref p_bias 0 p_on 0 0 VDD 0 VDD VDD 0 bl_switch
Vpr_bls pr_bls 0 {vreftop-probe}
Vpr_rfs pr_rfs 0 {vreftop-probe}
XPV p_bl pv_bls pv_rfs p_ref p_bias p_on 0 VDD 0 VDD 0 VDD VDD 0 bl_switch
Vpv_bls pv_bls 0 {vbiastop-probe}
Vpv_rfs pv_rfs 0 {vbiastop-probe}
Vprobe_step pstep 0 {probe}

* BLS load as the bitline sees it in cancel 2B, the AC source standing in for the bitline
Vcs_bl cs_bl 0 {bltop} ac 1
XCS cs_bl cs_bls cs_rfs p_ref p_bias 0 p_on 0 0 VDD p_on 0 VDD 0 bl_switch
XCA cs_bls cs_rfs VDD 0 0 VDD 0 cs_out cs_outb VDD 0 sa_column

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

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let dv = v(pstep)
let r_iso_kohm = dv / i(vpi_bls) / 1000
let r_refb_kohm = dv / i(vpb_bls) / 1000
let r_refr_kohm = dv / i(vpr_rfs) / 1000
let r_bias_kohm = dv / i(vpv_bls) / 1000
let r_bias_rfs_kohm = dv / i(vpv_rfs) / 1000
print r_iso_kohm r_refb_kohm r_refr_kohm r_bias_kohm r_bias_rfs_kohm

ac lin 1 1meg 1meg
let c_bls_ff = -imag(i(vcs_bl)) / (2 * pi * 1e6) * 1e15
print c_bls_ff

save bls bl rfs vref
tran 5p 6.7n
let tend = 0.25n + 6.24n
let blserr = v(bls) - v(bl)
meas tran err find blserr at=$&tend
let bls_err_mv = err * 1000
let bls_err_abs_mv = abs(err) * 1000
print bls_err_mv bls_err_abs_mv
.endc

.end
