// Read yield over 10,000 model columns at the signal left of the 60 mV budget
`timescale 1ns / 1ps

module yield_run;

  localparam int COUNT = 10000;
  localparam realtime PERIOD = 2.5;
  localparam int PERIODS = 200;

  // Signal budget at the bitline
  localparam real BUDGET_MV = 60.0;
  localparam real SHARING_MV = 10.0;
  localparam real VREF_AT_OPENING_MV = 10.0;
  localparam real VREF_AT_READY_MV = 2.0;
  localparam real SIGNAL = (BUDGET_MV - SHARING_MV - VREF_AT_OPENING_MV - VREF_AT_READY_MV) * 1e-3;

  logic CLK = 1'b0, RD = 1'b0, PD = 1'bx;
  logic [5:0] WAKE = 6'd0;
  logic [1:0] REFSEL = 2'd0;
  real BL [0:7];
  wire [7:0] DOUT;
  wire READY;
  real vref_far;

  sa_macro_model model (.*);

  initial repeat (2 * PERIODS) #(PERIOD / 2) CLK = ~CLK;

  // SAE window
  // One read through the sequencer gives the time the latch has before SAE falls.
  realtime sae_rise = -1, sae_fall = -1;

  always @(posedge model.SAE_EN) sae_rise = $realtime;
  always @(negedge model.SAE_EN) if (sae_rise >= 0) sae_fall = $realtime;

  initial begin
    real window, offset, dv;
    integer state;
    int good;
    bit right;

    foreach (BL[i]) BL[i] = 0.0;
    #0.1;
    PD = 1'b1;
    #(4 * PERIOD);
    PD = 1'b0;
    fork
      @(posedge READY);
      #(PERIOD * PERIODS / 2);
    join_any
    disable fork;
    if (READY !== 1'b1) $fatal(1, "yield_run: READY did not rise");
    @(negedge CLK);
    RD = 1'b1;
    @(negedge CLK);
    RD = 1'b0;
    repeat (4) @(negedge CLK);
    if (sae_fall < 0) $fatal(1, "yield_run: no SAE pulse");
    window = sae_fall - sae_rise;

    // Columns
    // A column is good when a 1 and a 0 both resolve to the right value before SAE falls.
    state = model.seed;
    good = 0;
    for (int k = 0; k < COUNT; k++) begin
      model.draw_offset(state, k % 8, offset);
      right = 1'b1;
      for (int value = 0; value < 2; value++) begin
        dv = (value == 1 ? SIGNAL : -SIGNAL) - offset;
        if ((dv > 0.0) != (value == 1) || model.sense_time(dv) >= window) right = 1'b0;
      end
      if (right) good++;
    end

    $display("signal_mv = %0.1f", SIGNAL * 1e3);
    $display("sae_window_ns = %0.4f", window);
    $display("yield_10k_pct = %0.2f", 100.0 * good / COUNT);
    $finish;
  end

endmodule
