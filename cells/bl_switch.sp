* bl_switch: bitline isolation and VBIAS, VREF switches of one column

.subckt bl_switch BL BLS RFS VREF VBIAS BIAS REFR REFRB REFB REFBB ISO ISOB VDD VSS

* Gate lengths come from a threshold sweep at ss_cold, where the NMOS threshold falls from
* 0.55 V at 0.13 um to 0.40 V at 0.35 um. A 0.35 um NMOS carries every bitline level that
* ss_cold can produce (up to 0.51 V). The PMOS conducts best at 0.25 um and is there for
* bitlines near 0.6 V, so that the isolation gate stays near 24 kOhm at 0.61 V at ss_cold.
* NMOS widths are kept small because their channel charge is what each read takes from
* or leaves on the bitline and BLS.

* VBIAS switches
XMBB BLS BIAS VBIAS VSS sg13_lv_nmos w=1u l=0.35u ng=1
XMBR RFS BIAS VBIAS VSS sg13_lv_nmos w=1u l=0.35u ng=1

* VREF to BLS
* Its PMOS is narrower than the isolation one so that the two gate overlaps and the NMOS
* channel charge roughly cancel when it opens just before the bitline is connected.
XMRBN BLS REFB VREF VSS sg13_lv_nmos w=0.4u l=0.35u ng=1
XMRBP BLS REFBB VREF VDD sg13_lv_pmos w=0.7u l=0.25u ng=1

* isolation
XMIN BLS ISO BL VSS sg13_lv_nmos w=0.4u l=0.35u ng=1
XMIP BLS ISOB BL VDD sg13_lv_pmos w=1.5u l=0.25u ng=1

* VREF to RFS
* It opens on the same edge as the isolation gate and is its copy, so that the charge the
* two inject is common mode.
XMRRN RFS REFR VREF VSS sg13_lv_nmos w=0.4u l=0.35u ng=1
XMRRP RFS REFRB VREF VDD sg13_lv_pmos w=1.5u l=0.25u ng=1

* copy of the VREF gate on BLS, held off
XMDN RFS VSS VREF VSS sg13_lv_nmos w=0.4u l=0.35u ng=1
XMDP RFS VDD VREF VDD sg13_lv_pmos w=0.7u l=0.25u ng=1

.ends bl_switch
