* wake: PD falls, READY rises after the wake count, and the first read follows
.param refsel=3 wake=20 dv_mv=60 flips=1 first_extra=0 nreads=1 r_hi=100k drive=1
.param ripple_mv=0 ripple_hz=400e6 ripple_delay=0 ripple_phase=0
.param t_rd=1n t_pd_rise=1
.include macro_rig.inc
.include ../cells/sa_macro.sp
.tran 10p {t_stop} 0 100p

* selected tap, for VREF's settled value
VTAPSEL0 tapsel0 0 {refsel==0}
VTAPSEL1 tapsel1 0 {refsel==1}
VTAPSEL2 tapsel2 0 {refsel==2}
VTAPSEL3 tapsel3 0 {refsel==3}

.control
set num_threads=1
save clk pd ready refn vddn tapsel0 tapsel1 tapsel2 tapsel3 sl0 sl1
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xmac.sae xmac.xarray.vref_far xmac.xref.t1 xmac.xref.t2 xmac.xref.t3 xmac.xref.t5
+ xmac.xarray.out0 xmac.xarray.out1 xmac.xarray.out2 xmac.xarray.out3
+ xmac.xarray.out4 xmac.xarray.out5 xmac.xarray.out6 xmac.xarray.out7
+ xmac.xarray.outb0 xmac.xarray.outb1 xmac.xarray.outb2 xmac.xarray.outb3
+ xmac.xarray.outb4 xmac.xarray.outb5 xmac.xarray.outb6 xmac.xarray.outb7
run

let vh = v(vddn)[0]/2
meas tran t_ready when v(ready)=$&vh rise=1
meas tran vfar_ready find v(xmac.xarray.vref_far) at=$&t_ready
let tap = v(tapsel0)*v(xmac.xref.t1) + v(tapsel1)*v(xmac.xref.t2) + v(tapsel2)*v(xmac.xref.t3) + v(tapsel3)*v(xmac.xref.t5)
meas tran tap_ready find tap at=$&t_ready
let vref_err_at_ready_mv = abs(vfar_ready - tap_ready)*1e3
let t_ready_ns = t_ready*1e9
print t_ready_ns vref_err_at_ready_mv

set wr_singlescale
set wr_vecnames
let sae = v(xmac.sae)
let vfar = v(xmac.xarray.vref_far)
let out0 = v(xmac.xarray.out0)
let out1 = v(xmac.xarray.out1)
let out2 = v(xmac.xarray.out2)
let out3 = v(xmac.xarray.out3)
let out4 = v(xmac.xarray.out4)
let out5 = v(xmac.xarray.out5)
let out6 = v(xmac.xarray.out6)
let out7 = v(xmac.xarray.out7)
let outb0 = v(xmac.xarray.outb0)
let outb1 = v(xmac.xarray.outb1)
let outb2 = v(xmac.xarray.outb2)
let outb3 = v(xmac.xarray.outb3)
let outb4 = v(xmac.xarray.outb4)
let outb5 = v(xmac.xarray.outb5)
let outb6 = v(xmac.xarray.outb6)
let outb7 = v(xmac.xarray.outb7)
let sl2 = v(sl0)
let sl3 = v(sl1)
let sl4 = v(sl0)
let sl5 = v(sl1)
let sl6 = v(sl0)
let sl7 = v(sl1)
wrdata wake.dat clk sae vfar refn vddn sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 out0 out1 out2 out3 out4 out5 out6 out7
+ outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
.endc
.end
