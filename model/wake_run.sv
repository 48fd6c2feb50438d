// Model wake from PD falling at WAKE = 0, with the sequencer's EN and BOOST edges
`timescale 1ns / 1ps

module wake_run;

  localparam realtime PERIOD = 2.5;
  localparam realtime FIRST_EDGE = 2.25;
  localparam realtime PD_FALL = 10.0;
  localparam realtime RUN_END = 500.0;
  localparam real SETTLED = 2e-3;

  logic CLK = 1'b0, RD = 1'b0, PD = 1'bx;
  logic [5:0] WAKE = 6'd0;
  logic [1:0] REFSEL = 2'd3;
  real BL [0:7];
  wire [7:0] DOUT;
  wire READY;
  real vref_far;

  sa_macro_model model (.*);

  // Clock
  // PD falls 0.25 ns after a rising edge, as in the whole-macro rig, so the pin gate passes an
  // edge when PD falls and the release synchroniser counts it.
  initial begin
    #(FIRST_EDGE);
    forever begin
      CLK = 1'b1;
      #(PERIOD / 2);
      CLK = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Edges
  realtime t_en = -1, t_boost_rise = -1, t_boost_fall = -1, t_ready = -1;

  always @(posedge model.EN) if (t_en < 0) t_en = $realtime;
  always @(posedge model.BOOST) if (t_boost_rise < 0) t_boost_rise = $realtime;
  always @(negedge model.BOOST) if (t_boost_fall < 0 && t_boost_rise >= 0) t_boost_fall = $realtime;

  // Settling of VREF
  // The last entry into the 2 mV band is interpolated between model steps.
  real v_settled;
  real error_before = -1.0;
  realtime t_before = 0, t_inside = -1;
  bit outside = 1'b0;

  // Optional VREF trace, for the datasheet's wake plot
  integer trace = 0;

  always @(vref_far) if (trace != 0) $fwrite(trace, "%0.4f %0.6f\n", $realtime, vref_far);

  always @(vref_far) if ($realtime > PD_FALL) begin
    real error;
    error = vref_far - v_settled;
    if (error < 0.0) error = -error;
    if (error > SETTLED) outside = 1'b1;
    else if (outside) begin
      outside = 1'b0;
      t_inside = t_before
                 + ($realtime - t_before) * (error_before - SETTLED) / (error_before - error);
    end
    error_before = error;
    t_before = $realtime;
  end

  initial begin
    string text;
    real error_at_ready;

    if ($value$plusargs("refsel=%s", text)) begin
      if (text != "0" && text != "1" && text != "2" && text != "3")
        $fatal(1, "wake_run: +refsel must be 0 to 3, got %s", text);
      REFSEL = text.atoi();
    end
    foreach (BL[i]) BL[i] = 0.0;
    if ($value$plusargs("trace=%s", text)) begin
      trace = $fopen(text, "w");
      if (trace == 0) $fatal(1, "wake_run: cannot write %s", text);
    end

    #0.1;
    PD = 1'b1;
    #(PD_FALL - 0.1);
    v_settled = model.v_tap[REFSEL];
    PD = 1'b0;

    fork
      @(posedge READY);
      #(RUN_END - $realtime);
    join_any
    disable fork;
    if (READY !== 1'b1) $fatal(1, "wake_run: READY did not rise");
    t_ready = $realtime;
    model.advance();
    error_at_ready = vref_far - v_settled;
    if (error_at_ready < 0.0) error_at_ready = -error_at_ready;

    #(RUN_END - $realtime);
    if (t_en < 0 || t_boost_rise < 0 || t_boost_fall < 0)
      $fatal(1, "wake_run: EN or BOOST edge missing");
    if (outside || t_inside < 0) $fatal(1, "wake_run: VREF not within 2 mV at the end of the run");

    $display("t_pd_ns = %0.4f", PD_FALL);
    $display("t_en_ns = %0.4f", t_en);
    $display("t_boost_rise_ns = %0.4f", t_boost_rise);
    $display("t_boost_fall_ns = %0.4f", t_boost_fall);
    $display("t_ready_ns = %0.4f", t_ready - PD_FALL);
    $display("t_wake_ns = %0.4f", t_inside - PD_FALL);
    $display("vref_err_at_ready_mv = %0.4f", error_at_ready * 1e3);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
