// CLK drives the pin gate and, by mistake, a flop as well.
module gate_two(CLK, PD, D, Q);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  input D;
  wire D;
  output Q;
  wire Q;
  wire clock;
  sg13g2_nand2b_1 pin_gate (
    .A_N(PD),
    .B(CLK),
    .Y(clock)
  );
  sg13g2_dfrbpq_1 flop (
    .CLK(CLK),
    .D(D),
    .Q(Q),
    .RESET_B(clock)
  );
endmodule
