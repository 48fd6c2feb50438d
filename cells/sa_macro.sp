* sa_macro: sulcus-senseamp top level
.subckt sa_macro CLK RD PD WAKE0 WAKE1 WAKE2 WAKE3 WAKE4 WAKE5 REFSEL0 REFSEL1
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 READY VDD VSS

* sequencer, on its own supply strap so that its current can be read across RSEQ_VDD
XSEQ CLK RD PD WAKE0 WAKE1 WAKE2 WAKE3 WAKE4 WAKE5 REFSEL0 REFSEL1
+ PREI_EN_S PREO_EN_S BIAS_EN_S CAN_EN_S REFR_EN_S REFB_EN_S ISO_EN_S SAE_EN_S LATRST_S EN_S BOOST_S PARK_S
+ VSEL0_S VSEL1_S VSEL2_S VSEL3_S BSEL0_S BSEL1_S BSEL2_S BSEL3_S READY VDD_SEQ VSS sa_seq
RSEQ_VDD VDD VDD_SEQ 0.5

XDRV PREI_EN PREO_EN BIAS_EN CAN_EN REFR_EN REFB_EN ISO_EN SAE_EN
+ PREIB_D PREOB_D BIAS_D CAN_D CANB_D REFR_D REFRB_D REFB_D REFBB_D ISO_D ISOB_D SAE_D VDD VSS phase_drv

XREF EN BOOST PARK VSEL0 VSEL1 VSEL2 VSEL3 BSEL0 BSEL1 BSEL2 BSEL3 VREF_D VBIAS_D VDD VSS vref_gen

XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 VREF VBIAS PREIB PREOB BIAS CAN CANB REFR REFRB REFB REFBB
+ ISO ISOB SAE LATRST DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS sa_array

* sequencer to drivers and ladder, about 40 um of 0.2 um Metal2, estimated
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
RW_LATRST LATRST_S LATRST 15
CW_LATRST LATRST VSS 4f
RW_EN EN_S EN 15
CW_EN EN VSS 4f
RW_BOOST BOOST_S BOOST 15
CW_BOOST BOOST VSS 4f
RW_PARK PARK_S PARK 15
CW_PARK PARK VSS 4f
RW_VSEL0 VSEL0_S VSEL0 15
CW_VSEL0 VSEL0 VSS 4f
RW_VSEL1 VSEL1_S VSEL1 15
CW_VSEL1 VSEL1 VSS 4f
RW_VSEL2 VSEL2_S VSEL2 15
CW_VSEL2 VSEL2 VSS 4f
RW_VSEL3 VSEL3_S VSEL3 15
CW_VSEL3 VSEL3 VSS 4f
RW_BSEL0 BSEL0_S BSEL0 15
CW_BSEL0 BSEL0 VSS 4f
RW_BSEL1 BSEL1_S BSEL1 15
CW_BSEL1 BSEL1 VSS 4f
RW_BSEL2 BSEL2_S BSEL2 15
CW_BSEL2 BSEL2 VSS 4f
RW_BSEL3 BSEL3_S BSEL3 15
CW_BSEL3 BSEL3 VSS 4f

* drivers to the array's first column, about 20 um of 0.3 um Metal3, estimated
RW_PREIB PREIB_D PREIB 7
CW_PREIB PREIB VSS 3f
RW_PREOB PREOB_D PREOB 7
CW_PREOB PREOB VSS 3f
RW_BIASL BIAS_D BIAS 7
CW_BIASL BIAS VSS 3f
RW_CANL CAN_D CAN 7
CW_CANL CAN VSS 3f
RW_CANB CANB_D CANB 7
CW_CANB CANB VSS 3f
RW_REFRL REFR_D REFR 7
CW_REFRL REFR VSS 3f
RW_REFRB REFRB_D REFRB 7
CW_REFRB REFRB VSS 3f
RW_REFBL REFB_D REFB 7
CW_REFBL REFB VSS 3f
RW_REFBB REFBB_D REFBB 7
CW_REFBB REFBB VSS 3f
RW_ISOL ISO_D ISO 7
CW_ISOL ISO VSS 3f
RW_ISOB ISOB_D ISOB 7
CW_ISOB ISOB VSS 3f
RW_SAEL SAE_D SAE 7
CW_SAEL SAE VSS 3f

* ladder to the array, 2 um straps over about 30 um, estimated
RW_VREF VREF_D VREF 1
CW_VREF VREF VSS 8f
RW_VBIAS VBIAS_D VBIAS 1
CW_VBIAS VBIAS VSS 8f
.ends
