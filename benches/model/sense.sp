* model block run: one read of the array at eight bitline differences, for the sense time
.param refsel=3
.param dv0=10m dv1=-14m dv2=20m dv3=-30m dv4=45m dv5=-60m dv6=90m dv7=-135m
.param t0=0 tclk=2.5n e=50p
.options rshunt=1e12

VSUP vsup 0 {vdd}
RSUP vsup vsup_l 1
LSUP vsup_l vdd 1n
VVDDN vddn 0 {vdd}

* ladder on, boost off
VEN en_s 0 {vdd}
REN en_s en 50
VPARK park 0 0
VBOOST boost 0 0
VVSEL0 vsel0 0 {vdd*(refsel==0)}
VVSEL1 vsel1 0 {vdd*(refsel==1)}
VVSEL2 vsel2 0 {vdd*(refsel==2)}
VVSEL3 vsel3 0 {vdd*(refsel==3)}
XREF en boost park vsel0 vsel1 vsel2 vsel3 vsel0 vsel1 vsel2 vsel3 vref vbias vdd 0 vref_gen

.include ../source_phases.inc

* cells, each source line set from the operating point's VREF plus its difference
.include ../cellmodel.inc
VSL0 sl0 0 0
XCELL0 sl0 bl0 vdd 0 cellmodel r=10k
VSL1 sl1 0 0
XCELL1 sl1 bl1 vdd 0 cellmodel r=10k
VSL2 sl2 0 0
XCELL2 sl2 bl2 vdd 0 cellmodel r=10k
VSL3 sl3 0 0
XCELL3 sl3 bl3 vdd 0 cellmodel r=10k
VSL4 sl4 0 0
XCELL4 sl4 bl4 vdd 0 cellmodel r=10k
VSL5 sl5 0 0
XCELL5 sl5 bl5 vdd 0 cellmodel r=10k
VSL6 sl6 0 0
XCELL6 sl6 bl6 vdd 0 cellmodel r=10k
VSL7 sl7 0 0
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

* the differences as sources, so that the control block can read them
VDV0 dv0 0 {dv0}
VDV1 dv1 0 {dv1}
VDV2 dv2 0 {dv2}
VDV3 dv3 0 {dv3}
VDV4 dv4 0 {dv4}
VDV5 dv5 0 {dv5}
VDV6 dv6 0 {dv6}
VDV7 dv7 0 {dv7}

.control
set num_threads=1
save vddn vref dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7 sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xarray.out0 xarray.out1 xarray.out2 xarray.out3 xarray.out4 xarray.out5 xarray.out6 xarray.out7
+ xarray.outb0 xarray.outb1 xarray.outb2 xarray.outb3 xarray.outb4 xarray.outb5 xarray.outb6 xarray.outb7
op
let vref_dc_v = v(vref)
print vref_dc_v
let level = v(vref) + v(dv0)
alter vsl0 dc = $&level
let level = v(vref) + v(dv1)
alter vsl1 dc = $&level
let level = v(vref) + v(dv2)
alter vsl2 dc = $&level
let level = v(vref) + v(dv3)
alter vsl3 dc = $&level
let level = v(vref) + v(dv4)
alter vsl4 dc = $&level
let level = v(vref) + v(dv5)
alter vsl5 dc = $&level
let level = v(vref) + v(dv6)
alter vsl6 dc = $&level
let level = v(vref) + v(dv7)
alter vsl7 dc = $&level
tran 10p 10.05n 0 50p

set wr_singlescale
set wr_vecnames
let vddn = v(vddn)
let sae = v(sae)
let out0 = v(xarray.out0)
let out1 = v(xarray.out1)
let out2 = v(xarray.out2)
let out3 = v(xarray.out3)
let out4 = v(xarray.out4)
let out5 = v(xarray.out5)
let out6 = v(xarray.out6)
let out7 = v(xarray.out7)
let outb0 = v(xarray.outb0)
let outb1 = v(xarray.outb1)
let outb2 = v(xarray.outb2)
let outb3 = v(xarray.outb3)
let outb4 = v(xarray.outb4)
let outb5 = v(xarray.outb5)
let outb6 = v(xarray.outb6)
let outb7 = v(xarray.outb7)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
wrdata sense.dat vddn sae out0 out1 out2 out3 out4 out5 out6 out7
+ outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
.endc
.end
