// A netlist cut off in the middle of an instance.
module gate_garbled(CLK, PD, Q);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  output Q;
  wire Q;
  sg13g2_nand2b_1 pin_gate (
    .A_N(PD),
    .B(CL
