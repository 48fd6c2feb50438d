// Reset test of the synthesised sa_seq netlist from unknown inputs and unknown flops
`timescale 1ns / 1ps

module seq_reset;

  localparam realtime T = 2.5;
  localparam int CASES = 6;
  localparam int BITS = 21;

  typedef enum {RUNNING, RUNNING_HIGH_HALF, STOPPED_LOW, STOPPED_HIGH, STOPPED_UNKNOWN,
                RELEASED} case_t;

  // Inputs start unknown, and so does every flop of the cell models
  logic CLK [CASES];
  logic RD [CASES];
  logic PD [CASES];
  logic [5:0] WAKE [CASES];
  logic [1:0] REFSEL [CASES];
  wire [BITS-1:0] outputs [CASES];
  bit running [CASES];

  for (genvar c = 0; c < CASES; c++) begin : dut
    sa_seq netlist (
      .CLK(CLK[c]), .RD(RD[c]), .PD(PD[c]), .WAKE(WAKE[c]), .REFSEL(REFSEL[c]),
      .PREI_EN(outputs[c][20]), .PREO_EN(outputs[c][19]), .BIAS_EN(outputs[c][18]),
      .CAN_EN(outputs[c][17]), .REFR_EN(outputs[c][16]), .REFB_EN(outputs[c][15]),
      .ISO_EN(outputs[c][14]), .SAE_EN(outputs[c][13]), .LATRST(outputs[c][12]),
      .EN(outputs[c][11]), .BOOST(outputs[c][10]), .PARK(outputs[c][9]),
      .VSEL(outputs[c][8:5]), .BSEL(outputs[c][4:1]), .READY(outputs[c][0])
    );

    always #(T / 2) if (running[c]) CLK[c] = (CLK[c] === 1'b1) ? 1'b0 : 1'b1;
  end

  function automatic string output_name(input int bit_index);
    case (bit_index)
      20: return "PREI_EN";
      19: return "PREO_EN";
      18: return "BIAS_EN";
      17: return "CAN_EN";
      16: return "REFR_EN";
      15: return "REFB_EN";
      14: return "ISO_EN";
      13: return "SAE_EN";
      12: return "LATRST";
      11: return "EN";
      10: return "BOOST";
      9: return "PARK";
      8, 7, 6, 5: return $sformatf("VSEL[%0d]", bit_index - 5);
      4, 3, 2, 1: return $sformatf("BSEL[%0d]", bit_index - 1);
      default: return "READY";
    endcase
  endfunction

  // Unknown bits
  // Each output bit counts once a case if it is X or Z at any sample of that case's window.
  logic [BITS-1:0] unknown [CASES];
  bit watching [CASES];

  always #(T / 10) begin
    logic [BITS-1:0] value;
    for (int c = 0; c < CASES; c++)
      if (watching[c]) begin
        value = outputs[c];
        for (int b = 0; b < BITS; b++)
          if (value[b] !== 1'b0 && value[b] !== 1'b1) unknown[c][b] = 1'b1;
      end
  end

  initial begin
    int count;
    case_t name;

    foreach (unknown[c]) begin
      unknown[c] = '0;
      watching[c] = 1'b0;
      running[c] = 1'b0;
    end

    // Clocks
    // CLK stays unknown for the first nanosecond, then runs or stops at a known level.
    #1.0;
    running[RUNNING] = 1'b1;
    running[RUNNING_HIGH_HALF] = 1'b1;
    running[RELEASED] = 1'b1;
    CLK[STOPPED_LOW] = 1'b0;
    CLK[STOPPED_HIGH] = 1'b1;

    // PD asserted with every other input unknown, in the low and in the high half of CLK
    #2.0;
    foreach (PD[c]) if (c != RUNNING_HIGH_HALF) PD[c] = 1'b1;
    #1.25;
    PD[RUNNING_HIGH_HALF] = 1'b1;

    // Power-down window
    #1.0;
    foreach (watching[c]) watching[c] = 1'b1;
    #(10 * T);

    // Release with known inputs, a wake at the floor and one read
    RD[RELEASED] = 1'b0;
    WAKE[RELEASED] = 6'd0;
    REFSEL[RELEASED] = 2'd1;
    #(T / 5);
    PD[RELEASED] = 1'b0;
    fork
      wait (outputs[RELEASED][0] === 1'b1);
      #(60 * T);
    join_any
    disable fork;
    if (outputs[RELEASED][0] !== 1'b1) $fatal(1, "seq_reset: READY did not rise after release");
    @(negedge CLK[RELEASED]);
    RD[RELEASED] = 1'b1;
    @(negedge CLK[RELEASED]);
    RD[RELEASED] = 1'b0;
    #(6 * T);

    count = 0;
    foreach (unknown[c]) begin
      name = case_t'(c);
      for (int b = 0; b < BITS; b++)
        if (unknown[c][b]) begin
          count++;
          $display("unknown: case %s output %s", name.name(), output_name(b));
        end
    end
    $display("cases = %0d", CASES);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
