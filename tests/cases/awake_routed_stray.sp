* Test input: a routed sa_seq whose tree for clock starts at clock_root
XBOOST__DFFE_PN0P_ BOOST clknet_2_2__leaf_clock_gated _016_ net29 VDD VSS sg13g2_dfrbpq_1
XBSEL0__DFF_PN0_ BSEL0 clknet_2_0__leaf_clock_gated _000_ net30 VDD VSS sg13g2_dfrbpq_1
XBSEL1__DFF_PN0_ BSEL1 clknet_2_0__leaf_clock_gated _001_ net30 VDD VSS sg13g2_dfrbpq_1
XBSEL2__DFF_PN0_ BSEL2 clknet_2_0__leaf_clock_gated _002_ net30 VDD VSS sg13g2_dfrbpq_1
XBSEL3__DFF_PN0_ BSEL3 clknet_2_0__leaf_clock_gated _003_ net30 VDD VSS sg13g2_dfrbpq_1
XCAN_EN__DFF_PN0_ CAN_EN clknet_1_1__leaf_clock_fall first net33 VDD VSS sg13g2_dfrbpq_1
XREADY__DFF_PN0_ READY clknet_2_1__leaf_clock_gated _004_ net30 VDD VSS sg13g2_dfrbpq_1
Xboost_left0__DFFE_PN0P_ boost_left0 clknet_2_1__leaf_clock_gated _019_ net30 VDD VSS sg13g2_dfrbpq_1
Xboost_left1__DFFE_PN0P_ boost_left1 clknet_2_0__leaf_clock_gated _018_ net30 VDD VSS sg13g2_dfrbpq_1
Xboost_left2__DFFE_PN0P_ boost_left2 clknet_2_1__leaf_clock_gated _017_ net30 VDD VSS sg13g2_dfrbpq_1
Xcount0__DFF_PN0_ count0 clknet_2_3__leaf_clock_gated _007_ net31 VDD VSS sg13g2_dfrbpq_1
Xcount1__DFF_PN0_ count1 clknet_2_3__leaf_clock_gated _008_ net29 VDD VSS sg13g2_dfrbpq_1
Xcount2__DFF_PN0_ count2 clknet_2_3__leaf_clock_gated _009_ net29 VDD VSS sg13g2_dfrbpq_1
Xcount3__DFF_PN0_ count3 clknet_2_3__leaf_clock_gated _010_ net29 VDD VSS sg13g2_dfrbpq_1
Xcount4__DFF_PN0_ count4 clknet_2_2__leaf_clock_gated _011_ net29 VDD VSS sg13g2_dfrbpq_1
Xcount5__DFF_PN0_ count5 clknet_2_2__leaf_clock_gated _012_ net29 VDD VSS sg13g2_dfrbpq_1
Xcount6__DFF_PN0_ count6 clknet_2_2__leaf_clock_gated _013_ net29 VDD VSS sg13g2_dfrbpq_1
Xcount7__DFF_PN0_ count7 clknet_2_2__leaf_clock_gated _014_ net29 VDD VSS sg13g2_dfrbpq_1
Xfall_gate clock_fall clock_n net VDD VSS sg13g2_lgcp_1
Xhold_gate clock_gated net38 gate_enable VDD VSS sg13g2_lgcp_1
Xlate__DFF_PN0_ late clknet_1_1__leaf_clock _006_ net42 VDD VSS sg13g2_dfrbpq_2
Xfirst__DFF_PN0_ first clknet_1_1__leaf_clock start net31 VDD VSS sg13g2_dfrbpq_1
Xread_busy__DFF_PN0_ read_busy clknet_1_0__leaf_clock_fall _005_ net33 VDD VSS sg13g2_dfrbpq_1
Xread_early__DFF_PN0_ read_early clknet_1_0__leaf_clock_fall _005_e net33 VDD VSS sg13g2_dfrbpq_1
Xreference__DFF_PN0_ reference clknet_1_0__leaf_clock_fall CAN_EN net33 VDD VSS sg13g2_dfrbpq_1
Xrefsel_meta0__DFF_PP0_ refsel_meta0 clknet_1_0__leaf_clock net5 _015_ VDD VSS sg13g2_dfrbpq_1
Xrefsel_meta1__DFF_PP0_ refsel_meta1 clknet_1_0__leaf_clock net6 _015_ VDD VSS sg13g2_dfrbpq_1
Xrefsel_sync0__DFF_PP0_ refsel_sync0 clknet_2_1__leaf_clock_gated refsel_meta0 _015_ VDD VSS sg13g2_dfrbpq_1
Xrefsel_sync1__DFF_PP0_ refsel_sync1 clknet_2_1__leaf_clock_gated refsel_meta1 _015_ VDD VSS sg13g2_dfrbpq_1
Xrelease_meta__DFF_PP0_ release_meta clknet_2_1__leaf_clock_gated net1 _015_ VDD VSS sg13g2_dfrbpq_1
Xreleased__DFF_PP0_ released clknet_2_1__leaf_clock_gated release_meta _015_ VDD VSS sg13g2_dfrbpq_1
Xrun_gate clock net37 net2 VDD VSS sg13g2_and2_1
Xsense__DFF_PN0_ sense clknet_1_1__leaf_clock_fall late net33 VDD VSS sg13g2_dfrbpq_1
Xclkbuf_0_clock clknet_0_clock clock_root VDD VSS sg13g2_buf_4
Xclkbuf_0_clock_fall clknet_0_clock_fall clock_fall VDD VSS sg13g2_buf_4
Xclkbuf_0_clock_gated clknet_0_clock_gated clock_gated VDD VSS sg13g2_buf_4
Xclkbuf_1_0__f_clock clknet_1_0__leaf_clock clknet_0_clock VDD VSS sg13g2_buf_4
Xclkbuf_1_0__f_clock_fall clknet_1_0__leaf_clock_fall clknet_0_clock_fall VDD VSS sg13g2_buf_4
Xclkbuf_1_1__f_clock clknet_1_1__leaf_clock clknet_0_clock VDD VSS sg13g2_buf_4
Xclkbuf_1_1__f_clock_fall clknet_1_1__leaf_clock_fall clknet_0_clock_fall VDD VSS sg13g2_buf_4
Xclkbuf_2_0__f_clock_gated clknet_2_0__leaf_clock_gated clknet_0_clock_gated VDD VSS sg13g2_buf_4
Xclkbuf_2_1__f_clock_gated clknet_2_1__leaf_clock_gated clknet_0_clock_gated VDD VSS sg13g2_buf_4
Xclkbuf_2_2__f_clock_gated clknet_2_2__leaf_clock_gated clknet_0_clock_gated VDD VSS sg13g2_buf_4
Xclkbuf_2_3__f_clock_gated clknet_2_3__leaf_clock_gated clknet_0_clock_gated VDD VSS sg13g2_buf_4
