// CLK reaches two pins only through assign aliases, one of them chained.
module gate_alias(CLK, PD, D, Q);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  input D;
  wire D;
  output Q;
  wire Q;
  wire clock_pin;
  wire \clock_copy ;
  wire clock;
  assign clock_pin = CLK;
  assign \clock_copy  = clock_pin;
  sg13g2_nand2b_1 pin_gate (
    .A_N(PD),
    .B(clock_pin),
    .Y(clock)
  );
  sg13g2_dfrbpq_1 flop (
    .CLK(\clock_copy ),
    .D(D),
    .Q(Q),
    .RESET_B(1'h1)
  );
endmodule
