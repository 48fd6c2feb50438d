* model block runs: vref_gen with the array as its load, from power-down
* The script puts the corner's header and netlist ahead of this and sets the
* parameters of each run with alterparam.
.param refsel=3 e=50p
.param en0=0 boost0=0 boost1=0 from=-1
.param t_en=5n t_boost_rise=7.5n t_boost_fall=1u

VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* ladder controls through 50 Ohm with the sequencer's edges; the tap moves from
* FROM (none if negative) to REFSEL with BOOST
VEN en_s 0 PWL(0 {en0} {t_en} {en0} {t_en+e} {vdd})
REN en_s en 50
VPARK park_s 0 PWL(0 {vdd-en0} {t_en} {vdd-en0} {t_en+e} 0)
RPARK park_s park 50
VBOOST boost_s 0 PWL(0 {boost0} {t_boost_rise} {boost0} {t_boost_rise+e} {boost1}
+ {t_boost_fall} {boost1} {t_boost_fall+e} 0)
RBOOST boost_s boost 50
VSEL0 sel0_s 0 PWL(0 {vdd*(from==0)} {t_boost_rise} {vdd*(from==0)} {t_boost_rise+e} {vdd*(refsel==0)})
VSEL1 sel1_s 0 PWL(0 {vdd*(from==1)} {t_boost_rise} {vdd*(from==1)} {t_boost_rise+e} {vdd*(refsel==1)})
VSEL2 sel2_s 0 PWL(0 {vdd*(from==2)} {t_boost_rise} {vdd*(from==2)} {t_boost_rise+e} {vdd*(refsel==2)})
VSEL3 sel3_s 0 PWL(0 {vdd*(from==3)} {t_boost_rise} {vdd*(from==3)} {t_boost_rise+e} {vdd*(refsel==3)})
RSEL0 sel0_s sel0 50
RSEL1 sel1_s sel1 50
RSEL2 sel2_s sel2 50
RSEL3 sel3_s sel3 50
XREF en boost park sel0 sel1 sel2 sel3 sel0 sel1 sel2 sel3 vref vbias vdd 0 vref_gen

* array idle in precharge, BIAS and LATRST following the ladder enable
VIDLE idle 0 {vdd}
VLOW low 0 0
VBIASE bias_s 0 PWL(0 {en0} {t_en} {en0} {t_en+e} {vdd})
RBIASE bias_s biase 50
VLATRST latrst_s 0 PWL(0 {vdd-en0} {t_en} {vdd-en0} {t_en+e} 0)
RLATRST latrst_s latrst 50
XDRV idle idle biase low low low low low
+ preib preob bias can canb refr refrb refb refbb iso isob sae vdd 0 phase_drv

* bitlines at the tap through 10 kOhm cells
.include ../cellmodel.inc
VSL sl 0 {vdd*(refsel==3 ? 5/12 : (refsel+1)/12)}
XCELL0 sl bl0 vdd 0 cellmodel r=10k
XCELL1 sl bl1 vdd 0 cellmodel r=10k
XCELL2 sl bl2 vdd 0 cellmodel r=10k
XCELL3 sl bl3 vdd 0 cellmodel r=10k
XCELL4 sl bl4 vdd 0 cellmodel r=10k
XCELL5 sl bl5 vdd 0 cellmodel r=10k
XCELL6 sl bl6 vdd 0 cellmodel r=10k
XCELL7 sl bl7 vdd 0 cellmodel r=10k

XARRAY bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vref vbias preib preob bias can canb refr refrb refb refbb
+ iso isob sae latrst dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sa_array
.end
