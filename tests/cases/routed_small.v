module sa_seq (BIAS_EN, BOOST, CAN_EN, CLK, EN, ISO_EN, LATRST, PARK, PD, PREI_EN, PREO_EN,
    RD, READY, REFB_EN, REFR_EN, SAE_EN, BSEL, REFSEL, VSEL, WAKE);
 output BIAS_EN;
 output BOOST;
 output CAN_EN;
 input CLK;
 output EN;
 output ISO_EN;
 output LATRST;
 output PARK;
 input PD;
 output PREI_EN;
 output PREO_EN;
 input RD;
 output READY;
 output REFB_EN;
 output REFR_EN;
 output SAE_EN;
 output [3:0] BSEL;
 input [1:0] REFSEL;
 output [3:0] VSEL;
 input [5:0] WAKE;

 wire \count[0] ;
 wire clknet_0_clock;

 // a flop with its pins in another order than the kit's
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(EN),
    .D(WAKE[2]),
    .Q(\count[0] ),
    .CLK(clknet_0_clock));
 sg13g2_buf_1 clkbuf_0_clock (.A(CLK),
    .X(clknet_0_clock));
 sg13g2_inv_1 _101_ (.A(\count[0] ),
    .Y(READY));
 sg13g2_fill_1 FILLER_0_1 ();
 assign PARK = LATRST;
endmodule
