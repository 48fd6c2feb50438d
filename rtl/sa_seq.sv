// The sequencer powers up the VREF ladder when PD falls and raises READY once the reference has had
// max(WAKE, N_MIN) x 4 clock periods to settle, restarting that count whenever REFSEL changes. Each
// restart also raises BOOST for the first BOOST_PERIODS periods, so that the boost ladder brings
// VREF and VBIAS most of the way before the main ladder settles the rest.
// A read starts on the rising CLK edge that samples RD high while READY is high, and its phases come
// from a one-hot chain of rising-edge flops and a row of falling-edge flops, so every enable is a
// flop or a gate with a single moving input. PD stops the clock at the pin and resets everything at once.
module sa_seq (
  input  logic       CLK,
  input  logic       RD,
  input  logic       PD,
  input  logic [5:0] WAKE,
  input  logic [1:0] REFSEL,
  output logic       PREI_EN,
  output logic       PREO_EN,
  output logic       BIAS_EN,
  output logic       CAN_EN,
  output logic       REFR_EN,
  output logic       REFB_EN,
  output logic       ISO_EN,
  output logic       SAE_EN,
  output logic       LATRST,
  output logic       EN,
  output logic       BOOST,
  output logic       PARK,
  output logic [3:0] VSEL,
  output logic [3:0] BSEL,
  output logic       READY
);

  localparam int N_MIN = 8;
  localparam int BOOST_PERIODS = 8;

  logic clock_n, clock_root, clock, clock_gated, clock_fall;
  logic pd_n, release_meta, released, reset_n;
  logic [1:0] refsel_meta, refsel_sync;
  logic [3:0] select;
  logic change, gate_enable;
  logic [5:0] wake_count;
  logic [7:0] count;
  logic ready;
  logic boost;
  logic [2:0] boost_left;
  logic [3:0] period;
  logic start, late;
  logic cancel, reference, sense, read_busy, bias_off;

  // Clock gate at the pin
  // The kit cells are instantiated so that synthesis keeps them. The NAND with its inverted
  // input on PD is the only load on CLK, so a running CLK costs nothing in power-down. Each
  // flop clock then passes one ICG, always open except for the static registers, so the
  // rising-edge flops on either clock see the same edge, and the falling-edge flops lag their
  // CLK edge by about as much as the rising-edge ones. That keeps PRE and C2B close to half a
  // period.
  sg13g2_nand2b_1 pin_gate (.Y(clock_n), .A_N(PD), .B(CLK));
  sg13g2_inv_2 clock_buffer (.Y(clock_root), .A(clock_n));
  sg13g2_lgcp_1 run_gate (.GCLK(clock), .CLK(clock_root), .GATE(1'b1));
  sg13g2_lgcp_1 hold_gate (.GCLK(clock_gated), .CLK(clock_root), .GATE(gate_enable));
  sg13g2_lgcp_1 fall_gate (.GCLK(clock_fall), .CLK(clock_n), .GATE(1'b1));

  assign pd_n = ~PD;

  // Release synchroniser
  always_ff @(posedge clock_gated or negedge pd_n)
    if (!pd_n) {released, release_meta} <= 2'b00;
    else {released, release_meta} <= {release_meta, 1'b1};

  // Reset of the other flops
  // It is taken low by PD directly through one strong gate, ahead of the synchroniser, so
  // that power-down acts within a gate delay, and it is released only by the synchroniser.
  sg13g2_nor2b_2 reset_gate (.Y(reset_n), .A(PD), .B_N(released));

  // REFSEL synchroniser
  // It runs from PD falling, so the code is settled by the time the release reaches the
  // code register.
  always_ff @(posedge clock or negedge pd_n)
    if (!pd_n) {refsel_sync, refsel_meta} <= 4'b0000;
    else {refsel_sync, refsel_meta} <= {refsel_meta, REFSEL};

  // Code in use
  // The one-hot code register leaves reset empty, so the first edge after the release sees a
  // change and loads the code and the count like any later REFSEL change. It needs no load
  // enable because without a change it already holds the decoded code.
  assign change = ~select[refsel_sync];
  assign gate_enable = change | ~ready;

  always_ff @(posedge clock_gated or negedge reset_n)
    if (!reset_n) select <= 4'b0000;
    else select <= 4'b0001 << refsel_sync;

  // Wake count
  // It needs no enable of its own, since its clock runs only on a change or while READY is low.
  assign wake_count = (WAKE > N_MIN) ? WAKE : 6'(N_MIN);

  always_ff @(posedge clock_gated or negedge reset_n)
    if (!reset_n) count <= 8'd0;
    else if (change) count <= {wake_count, 2'b00};
    else count <= count - 8'd1;

  // Boost window
  // It opens on the edge that loads a new code, together with the select lines, so the boost
  // switches never see a stale tap. The gated clock runs all through it, since READY is low.
  always_ff @(posedge clock_gated or negedge reset_n)
    if (!reset_n) begin
      boost <= 1'b0;
      boost_left <= 3'd0;
    end else if (change) begin
      boost <= 1'b1;
      boost_left <= 3'(BOOST_PERIODS - 1);
    end else if (boost_left != 3'd0) boost_left <= boost_left - 3'd1;
    else boost <= 1'b0;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) ready <= 1'b0;
    else ready <= ~change & (ready | (count == 8'd1));

  // Read chain on rising edges
  assign start = RD & ready & ~change & ~|period[2:0];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      period <= 4'b0000;
      late <= 1'b0;
    end else begin
      period <= {period[2:0], start};
      late <= period[1] | period[2];
    end

  // Falling-edge phases
  always_ff @(posedge clock_fall or negedge reset_n)
    if (!reset_n) begin
      cancel <= 1'b0;
      reference <= 1'b0;
      sense <= 1'b0;
      read_busy <= 1'b0;
      bias_off <= 1'b0;
    end else begin
      cancel <= period[0];
      reference <= period[1];
      sense <= late;
      read_busy <= |period[2:0];
      bias_off <= period[1] | period[2];
    end

  // Phase enables
  // Each gate below sees one input move at any clock edge, so none can glitch. REFR_EN and
  // ISO_EN must fall together, since RFS and BLS float from those edges on and the supply
  // couples into a floating side alone. Both go through the same kit AND gate from the same
  // flop, the second input being static at that edge.
  assign CAN_EN = cancel;
  sg13g2_and2_1 reference_gate (.X(REFR_EN), .A(reference), .B(read_busy));
  sg13g2_and2_1 isolation_gate (.X(ISO_EN), .A(reference), .B(period[2]));
  assign REFB_EN = reference & period[1];
  assign SAE_EN = sense & late;
  assign PREO_EN = ~(cancel | (sense & late));
  assign PREI_EN = ~(read_busy | period[3]);
  assign BIAS_EN = reset_n & ~(late | bias_off);

  // Ladder and status
  assign EN = reset_n;
  assign BOOST = boost;
  assign PARK = ~reset_n;
  assign LATRST = ~reset_n;
  assign VSEL = select;
  assign BSEL = select;
  assign READY = ready;

endmodule
