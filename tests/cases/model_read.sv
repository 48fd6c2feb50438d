// Two reads of the model at REFSEL 1, for known answers of the offsets and the sense time
`timescale 1ns / 1ps

module model_read;

  localparam realtime T = 2.5;

  logic CLK = 1'b0, RD = 1'b0, PD = 1'bx;
  logic [5:0] WAKE = 6'd0;
  logic [1:0] REFSEL = 2'd1;
  real BL [0:7];
  wire [7:0] DOUT;
  wire READY;
  real vref_far;

  sa_macro_model model (.*);

  initial repeat (200) #(T / 2) CLK = ~CLK;

  realtime sae_rise = -1.0;
  realtime changed [0:7];

  always @(posedge model.SAE_EN) begin
    sae_rise = $realtime;
    foreach (changed[i]) changed[i] = -1.0;
  end

  for (genvar i = 0; i < 8; i++) begin : column
    always @(DOUT[i]) if (sae_rise >= 0) changed[i] = $realtime - sae_rise;
  end

  task automatic read_once();
    @(negedge CLK);
    RD = 1'b1;
    @(negedge CLK);
    RD = 1'b0;
    repeat (4) @(negedge CLK);
  endtask

  // The first read sets every DOUT to 1 from 200 mV, and the second reads 60 mV above the tap
  // on even columns and 60 mV below it on odd ones.
  initial begin
    foreach (BL[i]) BL[i] = 0.0;
    #0.1;
    PD = 1'b1;
    #(4 * T);
    PD = 1'b0;
    wait (READY === 1'b1);
    foreach (BL[i]) BL[i] = model.v_tap[1] + 0.2;
    read_once();
    $display("dout1 = %b", DOUT);
    foreach (BL[i]) BL[i] = model.v_tap[1] + ((i % 2 == 0) ? 0.06 : -0.06);
    read_once();
    $display("dout2 = %b", DOUT);
    $display("t_sense_c0_ns = %0.4f", changed[0]);
    $display("t_sense_c3_ns = %0.4f", changed[3]);
    $finish;
  end

endmodule
