// One load on CLK; CLK_B and the clock net behind the gate must not count.
module gate_one(CLK, CLK_B, PD, Q);
  input CLK;
  wire CLK;
  input CLK_B;
  wire CLK_B;
  input PD;
  wire PD;
  output Q;
  wire Q;
  wire \core.clock ;
  sg13g2_nand2b_1 pin_gate (
    .A_N(PD),
    .B(CLK),
    .Y(\core.clock )
  );
  sg13g2_dfrbpq_1 flop (
    .CLK(\core.clock ),
    .D(CLK_B),
    .Q(Q),
    .RESET_B(1'h1)
  );
endmodule
