* Test input: a flop whose output has no idle state
X0 clock _051_ clock_root VDD VSS sg13g2_and2_1
X5 clock_gated clock_root gate_enable VDD VSS sg13g2_lgcp_1
X6 clock_fall clock_n _051_ VDD VSS sg13g2_lgcp_1
X14 release_meta clock_gated _051_ _011_ VDD VSS sg13g2_dfrbpq_1
X15 released clock_gated release_meta _011_ VDD VSS sg13g2_dfrbpq_1
X16 refsel_meta1 clock REFSEL1 _011_ VDD VSS sg13g2_dfrbpq_1
X17 refsel_meta0 clock REFSEL0 _011_ VDD VSS sg13g2_dfrbpq_1
X18 refsel_sync1 clock_gated refsel_meta1 _011_ VDD VSS sg13g2_dfrbpq_1
X19 refsel_sync0 clock_gated refsel_meta0 _011_ VDD VSS sg13g2_dfrbpq_1
X20 BSEL3 clock_gated _052_3 EN VDD VSS sg13g2_dfrbpq_1
X21 BSEL2 clock_gated _052_2 EN VDD VSS sg13g2_dfrbpq_1
X22 BSEL1 clock_gated _052_1 EN VDD VSS sg13g2_dfrbpq_1
X23 BSEL0 clock_gated _052_0 EN VDD VSS sg13g2_dfrbpq_1
X24 count7 clock_gated _010_ EN VDD VSS sg13g2_dfrbpq_1
X25 count6 clock_gated _009_ EN VDD VSS sg13g2_dfrbpq_1
X26 count5 clock_gated _008_ EN VDD VSS sg13g2_dfrbpq_1
X27 count4 clock_gated _007_ EN VDD VSS sg13g2_dfrbpq_1
X28 count3 clock_gated _006_ EN VDD VSS sg13g2_dfrbpq_1
X29 count2 clock_gated _005_ EN VDD VSS sg13g2_dfrbpq_1
X30 count1 clock_gated _004_ EN VDD VSS sg13g2_dfrbpq_1
X31 count0 clock_gated _003_ EN VDD VSS sg13g2_dfrbpq_1
X32 READY clock_gated _000_ EN VDD VSS sg13g2_dfrbpq_1
X36 first clock start EN VDD VSS sg13g2_dfrbpq_1
X37 late clock _002_ EN VDD VSS sg13g2_dfrbpq_1
X38 CAN_EN clock_fall first EN VDD VSS sg13g2_dfrbpq_1
X39 reference clock_fall CAN_EN EN VDD VSS sg13g2_dfrbpq_1
X40 sense clock_fall late EN VDD VSS sg13g2_dfrbpq_1
X41 read_busy clock_fall _001_ EN VDD VSS sg13g2_dfrbpq_1
X41E read_early clock_fall _001_e EN VDD VSS sg13g2_dfrbpq_1
X43 BOOST clock_gated _015_ EN VDD VSS sg13g2_dfrbpq_1
X44 boost_left2 clock_gated _014_ EN VDD VSS sg13g2_dfrbpq_1
X45 boost_left1 clock_gated _012_ EN VDD VSS sg13g2_dfrbpq_1
X46 boost_left0 clock_gated _013_ EN VDD VSS sg13g2_dfrbpq_1
X99 spare clock late EN VDD VSS sg13g2_dfrbpq_1
