* read.dat for scripts/read_figures.tcl
set wr_singlescale
set wr_vecnames
let sae = v(xmac.sae)
let vfar = v(xmac.vref)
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
let sl0 = v(sl0)
let sl1 = v(sl1)
let sl2 = v(sl0)
let sl3 = v(sl1)
let sl4 = v(sl0)
let sl5 = v(sl1)
let sl6 = v(sl0)
let sl7 = v(sl1)
let refn = v(refn)
let vddn = v(vddn)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
wrdata read.dat clk sae vfar refn vddn sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 out0 out1 out2 out3 out4 out5 out6 out7
+ outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
