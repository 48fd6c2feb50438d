* nodes that the read figures use
save clk sl0 sl1 refn vddn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xmac.sae xmac.vref xmac.vref_d
+ xmac.xarray.out0 xmac.xarray.out1 xmac.xarray.out2 xmac.xarray.out3
+ xmac.xarray.out4 xmac.xarray.out5 xmac.xarray.out6 xmac.xarray.out7
+ xmac.xarray.outb0 xmac.xarray.outb1 xmac.xarray.outb2 xmac.xarray.outb3
+ xmac.xarray.outb4 xmac.xarray.outb5 xmac.xarray.outb6 xmac.xarray.outb7
