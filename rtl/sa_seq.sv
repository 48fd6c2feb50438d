// The sequencer powers up the VREF ladder when PD falls and raises READY once the reference has had
// max(WAKE, N_MIN) x 4 clock periods to settle, restarting that count whenever REFSEL changes. Each
// code load also raises BOOST for the first BOOST_PERIODS periods, so that the boost ladder brings
// VREF and VBIAS most of the way before the main ladder settles the rest. A REFSEL change drops
// READY at once but loads the new code only after the last read that READY accepted has ended.
// A read starts on the rising CLK edge that samples RD high while READY is high, and its phases come
// from two rising-edge flops and four falling-edge ones, so every enable is a flop or a gate with
// a single moving input. PD stops the clock at the pin and resets everything at once.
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
  logic change, load, gate_enable;
  logic [5:0] wake_count;
  logic [7:0] count;
  logic ready;
  logic boost;
  logic [2:0] boost_left;
  logic start, first, late;
  logic cancel, reference, sense, read_busy, read_early;

  // Clock gate at the pin
  // The kit cells are instantiated so that synthesis keeps them. The NAND with its inverted
  // input on PD is the only load on CLK, so a running CLK costs nothing in power-down. Each
  // flop clock then passes one gate ending in a NAND and inverter pair, so the falling-edge
  // flops lag their CLK edge by about as much as the rising-edge ones. That keeps PRE and C2B
  // close to half a period. Only the gated clock, which no phase flop uses, gets a clock tree.
  // run_gate is an AND2 with A tied high. Its output stage is the ICG's, with the clock on the
  // same bottom NMOS, and it saves a latch toggling at 400 MHz. fall_gate stays an ICG. An AND2
  // there clocked the falling-edge flops some 35 ps earlier, and CAN_EN left the slow window
  // that the flow had while every gate drove a clock tree.
  sg13g2_nand2b_1 pin_gate (.Y(clock_n), .A_N(PD), .B(CLK));
  sg13g2_inv_2 clock_buffer (.Y(clock_root), .A(clock_n));
  sg13g2_and2_1 run_gate (.X(clock), .A(1'b1), .B(clock_root));
  sg13g2_lgcp_1 hold_gate (.GCLK(clock_gated), .CLK(clock_root), .GATE(gate_enable));
  sg13g2_lgcp_1 fall_gate (.GCLK(clock_fall), .CLK(clock_n), .GATE(1'b1));

  assign pd_n = ~PD;

  // Release synchroniser
  // It runs on the ungated clock, whose flops sit right behind their gate, since its recovery
  // path to the falling-edge flops has only half a period.
  always_ff @(posedge clock or negedge pd_n)
    if (!pd_n) {released, release_meta} <= 2'b00;
    else {released, release_meta} <= {release_meta, 1'b1};

  // Reset of the other flops
  // It is taken low by PD directly through one strong gate, ahead of the synchroniser, so
  // that power-down acts within a gate delay, and it is released only by the synchroniser.
  sg13g2_nor2b_2 reset_gate (.Y(reset_n), .A(PD), .B_N(released));

  // REFSEL synchroniser
  // It runs from PD falling, so the code is settled by the time the release reaches the
  // code register. Only the first stage is clocked on every edge. The second stage sits on
  // the gated clock, which we also open whenever the two stages differ, so it takes every
  // change all the same. The compare ahead of the gate has the same period to settle as the
  // second stage's D input, so the synchroniser keeps its resolution time.
  always_ff @(posedge clock or negedge pd_n)
    if (!pd_n) refsel_meta <= 2'b00;
    else refsel_meta <= REFSEL;

  always_ff @(posedge clock_gated or negedge pd_n)
    if (!pd_n) refsel_sync <= 2'b00;
    else refsel_sync <= refsel_meta;

  // Code in use
  // The one-hot code register leaves reset empty, so the first edge after the release sees a
  // change and loads the code like any later REFSEL change.
  // A new code must never reach VSEL or BOOST inside a read. READY falls on the first edge that
  // sees the change, and a read may still start on that very edge, since RD saw READY high. So
  // the load waits for an edge with READY already low and no read left, counting the edge that
  // ends SAE as part of the read. read_early covers a read's second and third edges and late its
  // fourth and fifth. Without a change the load rewrites the same code.
  // The load must not take read_busy, whose path to PREI_EN sets the gap from PRE to C1. One
  // more load there made the flow buffer read_busy, and that gap at fs_cold fell to 15 ps.
  assign change = ~select[refsel_sync];
  assign load = ~ready & ~(read_early | late);
  assign gate_enable = change | ~ready | (refsel_meta != refsel_sync);

  always_ff @(posedge clock_gated or negedge reset_n)
    if (!reset_n) select <= 4'b0000;
    else if (load) select <= 4'b0001 << refsel_sync;

  // Wake count
  // It needs no enable of its own, since its clock runs only while READY is low or around a
  // change. It restarts on every edge that sees a change, the load edge among them, and may
  // step below zero on the edge that moves the second REFSEL stage. A change that REFSEL takes
  // back before the load still runs the whole count from its last edge, with VREF never moved.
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
    end else if (change & load) begin
      boost <= 1'b1;
      boost_left <= 3'(BOOST_PERIODS - 1);
    end else if (boost_left != 3'd0) boost_left <= boost_left - 3'd1;
    else boost <= 1'b0;

  // Ready flag
  // It sits on the gated clock, since with READY high and no change it would only load itself.
  always_ff @(posedge clock_gated or negedge reset_n)
    if (!reset_n) ready <= 1'b0;
    else ready <= ~change & (ready | (count == 8'd1));

  // Read chain on rising edges
  // first is high in a read's first period and late in its last two. start and late take
  // read_busy from the falling edge half a period back, so no flop has to mark the second
  // and third periods, and the next read can start on the fourth edge, back to back.
  // start has no term in change, so every edge that sees RD and READY high outside a read
  // starts one, also the edge on which READY falls.
  assign start = RD & ready & ~read_busy;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      first <= 1'b0;
      late <= 1'b0;
    end else begin
      first <= start;
      late <= read_busy & ~first;
    end

  // Falling-edge phases
  always_ff @(posedge clock_fall or negedge reset_n)
    if (!reset_n) begin
      cancel <= 1'b0;
      reference <= 1'b0;
      sense <= 1'b0;
      read_busy <= 1'b0;
      read_early <= 1'b0;
    end else begin
      cancel <= first;
      reference <= cancel;
      sense <= late;
      read_busy <= first | cancel | reference;
      read_early <= first | cancel;
    end

  // Phase enables
  // Each gate below sees one input move at any clock edge, so none can glitch. REFR_EN and
  // ISO_EN must fall together, since RFS and BLS float from those edges on and the supply
  // couples into a floating side alone. Both go through the same kit AND gate from the same
  // flop, the second input being static at that edge.
  assign CAN_EN = cancel;
  sg13g2_and2_1 reference_gate (.X(REFR_EN), .A(reference), .B(read_busy));
  sg13g2_and2_1 isolation_gate (.X(ISO_EN), .A(reference), .B(late));
  assign REFB_EN = reference & ~late;
  assign SAE_EN = sense & late;
  assign PREO_EN = ~(cancel | (sense & late));
  assign PREI_EN = ~(read_busy | late);
  assign BIAS_EN = reset_n & ~(late | reference);

  // Ladder and status
  assign EN = reset_n;
  assign BOOST = boost;
  assign PARK = ~reset_n;
  assign LATRST = ~reset_n;
  assign VSEL = select;
  assign BSEL = select;
  assign READY = ready;

endmodule
