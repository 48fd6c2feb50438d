* Phase enables of back-to-back reads every 10 ns from t0, through 50 Ohm with edges of e, into
* phase_drv. The idle state before t0 equals PRE, so each enable is a plain pulse train, and
* PREO_EN is the sum of its PRE and C2 trains. LATRST clears the output latches until 1 ns
* after t0.
VPREI prei_s 0 pulse({vdd} 0 {t0+1.25n} {e} {e} {8.75n-e} 10n)
VPREOA preo_a 0 pulse({vdd} 0 {t0+1.25n} {e} {e} {8.75n-e} 10n)
VPREOB preo_s preo_a pulse(0 {vdd} {t0+3.75n} {e} {e} {2.5n-e} 10n)
VBIASE bias_s 0 pulse({vdd} 0 {t0+3.75n} {e} {e} {6.25n-e} 10n)
VCAN can_s 0 pulse(0 {vdd} {t0+1.25n} {e} {e} {2.5n-e} 10n)
VREFR refr_s 0 pulse(0 {vdd} {t0+3.75n} {e} {e} {2.5n-e} 10n)
VREFB refb_s 0 pulse(0 {vdd} {t0+3.75n} {e} {e} {1.25n-e} 10n)
VISO iso_s 0 pulse(0 {vdd} {t0+5n} {e} {e} {1.25n-e} 10n)
VSAE sae_s 0 pulse(0 {vdd} {t0+6.25n} {e} {e} {3.75n-e} 10n)
VLATRST latrst_s 0 pulse({vdd} 0 {t0+1n} {e} {e} 1 2)
RPREI prei_s prei 50
RPREO preo_s preo 50
RBIASE bias_s biase 50
RCAN can_s cane 50
RREFR refr_s refre 50
RREFB refb_s refbe 50
RISO iso_s isoe 50
RSAE sae_s saee 50
RLATRST latrst_s latrst 50
XDRV prei preo biase cane refre refbe isoe saee
+ preib preob bias can canb refr refrb refb refbb iso isob sae vdd 0 phase_drv
