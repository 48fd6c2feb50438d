// Self-checking testbench of sa_seq (RTL or its synthesised netlist, both with the kit cell models).
`timescale 1ns / 1ps

module sa_seq_tb;

  localparam real T = 2.5;
  localparam int N_MIN = 8;
  localparam int BOOST_PERIODS = 8;

  // Phase enables as {PREI, PREO, BIAS, CAN, REFR, REFB, ISO, SAE}
  localparam logic [7:0] IDLE = 8'b1110_0000;
  localparam logic [7:0] POWER_DOWN = 8'b1100_0000;
  function automatic logic [7:0] phase(input int half);
    case (half % 8)
      0: return 8'b1110_0000;  // PRE
      1, 2: return 8'b0011_0000;  // C1
      3: return 8'b0100_1100;  // C2A
      4: return 8'b0100_1010;  // C2B
      default: return 8'b0000_0001;  // SAE
    endcase
  endfunction

  logic CLK = 1'b0, RD = 1'b0, PD;
  logic [5:0] WAKE = 6'd0;
  logic [1:0] REFSEL = 2'd0;
  wire PREI_EN, PREO_EN, BIAS_EN, CAN_EN, REFR_EN, REFB_EN, ISO_EN, SAE_EN;
  wire LATRST, EN, BOOST, PARK, READY;
  wire [3:0] VSEL, BSEL;
  wire [7:0] phases = {PREI_EN, PREO_EN, BIAS_EN, CAN_EN, REFR_EN, REFB_EN, ISO_EN, SAE_EN};

  sa_seq dut (.*);

  always #(T / 2) CLK = ~CLK;

  int wake_codes[5] = '{0, 1, N_MIN - 1, N_MIN, 63};
  int passed = 0, failed = 0;
  int edges = 0;
  int toggles[8];

  always @(posedge CLK) edges++;

  // Every event on an enable is counted, so a zero-width glitch shows up as two extra toggles.
  for (genvar i = 0; i < 8; i++) begin : count_toggles
    always @(phases[i]) toggles[i]++;
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic int wait_units(input int wake);
    return (wake > N_MIN) ? wake : N_MIN;
  endfunction

  task automatic check_power_down(input string where);
    check((^{phases, LATRST, EN, BOOST, PARK, VSEL, BSEL, READY}) !== 1'bx, {where, ": no unknown output"});
    check(phases === POWER_DOWN, $sformatf("%s: enables %b in power-down", where, phases));
    check({LATRST, EN, BOOST, PARK, READY} === 5'b10010, {where, ": LATRST EN BOOST PARK READY"});
    check(VSEL === 4'b0000 && BSEL === 4'b0000, {where, ": VSEL and BSEL cleared"});
  endtask

  task automatic check_idle(input string where);
    check(phases === IDLE, $sformatf("%s: enables %b, idle expected", where, phases));
  endtask

  task automatic clear_toggles();
    foreach (toggles[i]) toggles[i] = 0;
  endtask

  function automatic int all_toggles();
    int sum = 0;
    foreach (toggles[i]) sum += toggles[i];
    return sum;
  endfunction

  // BOOST is high from the edge that loads a code for BOOST_PERIODS periods.
  task automatic check_boost(input int load_edge, input string where);
    bit open = edges >= load_edge && edges < load_edge + BOOST_PERIODS;
    check(BOOST === open, $sformatf("%s: BOOST %b at edge %0d after load", where, BOOST,
                                    edges - load_edge));
  endtask

  // Waits for READY after a load at edge index load_edge and checks that it rises exactly
  // 4 x max(WAKE, N_MIN) periods later, with BOOST high for the first BOOST_PERIODS of them.
  // Enables must stay idle meanwhile, whatever RD does.
  task automatic expect_ready(input int load_edge, input int wake, input string where);
    int expected = load_edge + 4 * wait_units(wake);
    int rise = -1;
    while (edges < expected + 8) begin
      @(posedge CLK);
      #(T / 4);
      check_boost(load_edge, where);
      if (READY === 1'b1) begin
        rise = edges;
        break;
      end
      if (edges > load_edge + 1) check_idle({where, " while counting"});
    end
    check(rise == expected, $sformatf("%s: READY at edge %0d after load, expected %0d", where,
                                      rise - load_edge, expected - load_edge));
  endtask

  // Releases PD in the low half of a period and checks EN, the code and READY.
  task automatic wake_up(input int wake, input int code, input bit hold_rd, input string where);
    int released_edge = -1, load_edge;
    WAKE = wake;
    REFSEL = code;
    RD = hold_rd;
    @(negedge CLK);
    #(T / 5);
    check_power_down({where, " before release"});
    PD = 1'b0;
    load_edge = edges;
    repeat (4) begin
      @(posedge CLK);
      #(T / 4);
      if (EN === 1'b1 && released_edge < 0) released_edge = edges - load_edge;
      if (EN !== 1'b1) check_power_down({where, " before the release"});
      check_boost(load_edge + 3, where);
    end
    check(released_edge == 2, $sformatf("%s: EN at edge %0d after PD fell", where, released_edge));
    check({EN, PARK, LATRST} === 3'b100, {where, ": ladder on after release"});
    check(VSEL === 4'b0001 << code && BSEL === VSEL, $sformatf("%s: VSEL %b for code %0d", where,
                                                                VSEL, code));
    expect_ready(load_edge + 3, wake, where);
  endtask

  // Issues n reads back to back from the next rising edge and checks each half period.
  task automatic expect_reads(input int n, input string where);
    logic [7:0] sample;
    @(negedge CLK);
    RD = 1'b1;
    clear_toggles();
    @(posedge CLK);
    for (int h = 0; h < 8 * n; h++) begin
      #(h == 0 ? T / 4 : T / 2);
      sample = phases;
      check(sample === phase(h), $sformatf("%s: read %0d half period %0d enables %b, expected %b",
                                              where, h / 8, h % 8, sample, phase(h)));
      if (h == 8 * n - 1) RD = 1'b0;
    end
    #(T / 2);
    check_idle({where, " after the reads"});
    #(2 * T);
    check_idle({where, " two periods later"});
    foreach (toggles[i])
      check(toggles[i] == (i == 6 ? 4 * n : 2 * n), $sformatf("%s: enable %0d toggled %0d times",
                                                              where, 7 - i, toggles[i]));
  endtask

  initial begin
    int load_edge, first_load;

    // Power-down with the clock running
    // PD is raised just after time 0, so that the RTL sees its edge.
    #0.1;
    PD = 1'b1;
    #(3.3 * T);
    check_power_down("power-up");
    clear_toggles();
    #(10 * T);
    check(all_toggles() == 0, "no enable moves in power-down");

    // Wake floor and count
    foreach (wake_codes[i]) begin
      wake_up(wake_codes[i], i % 4, 1'b0, $sformatf("WAKE %0d", wake_codes[i]));
      @(negedge CLK);
      PD = 1'b1;
      #0.01;
      check_power_down($sformatf("WAKE %0d, PD again", wake_codes[i]));
    end

    // RD ignored until READY, then a read on the next edge
    wake_up(20, 2, 1'b1, "RD held during wake");
    @(posedge CLK);
    #(T / 4);
    check(phases === phase(0), "RD held: read starts one edge after READY");
    RD = 1'b0;
    #(4 * T);
    repeat (3) @(posedge CLK);
    check_idle("RD held: after the first read");

    // One read, then three back to back
    expect_reads(1, "single read");
    expect_reads(3, "back to back");

    // REFSEL change while READY is high and a read is in flight
    // READY falls on the third edge, and the code waits for the edge after the one ending SAE.
    @(negedge CLK);
    RD = 1'b1;
    @(posedge CLK);
    #(T / 4);
    check(phases === phase(0), "change during read: read started");
    REFSEL = 2'd1;
    load_edge = edges + 5;
    for (int h = 1; h < 8; h++) begin
      #(T / 2);
      check(phases === phase(h), $sformatf("change during read: half period %0d enables %b", h,
                                           phases));
    end
    check(READY === 1'b0, "change during read: READY low");
    check(VSEL === 4'b0100 && BSEL === 4'b0100 && BOOST === 1'b0,
          "change during read: VSEL and BOOST held");
    expect_ready(load_edge, 20, "change during read");
    @(posedge CLK);
    #(T / 4);
    check(phases === phase(0), "change during read: RD held starts a read after READY");
    RD = 1'b0;
    repeat (5) @(posedge CLK);

    // REFSEL changes twice while READY is low
    // With READY high the load comes one edge after READY falls, with READY low on that edge.
    @(negedge CLK);
    REFSEL = 2'd3;
    load_edge = edges + 4;
    repeat (4) @(posedge CLK);
    #(T / 4);
    check(READY === 1'b0 && VSEL === 4'b1000, "first change: VSEL 3, READY low");
    repeat (10) @(posedge CLK);
    @(negedge CLK);
    REFSEL = 2'd0;
    load_edge = edges + 3;
    repeat (4) @(posedge CLK);
    #(T / 4);
    check(READY === 1'b0 && VSEL === 4'b0001 && BSEL === 4'b0001, "second change: VSEL 0");
    expect_ready(load_edge, 20, "second change");
    expect_reads(1, "read after the changes");

    // A change inside the boost window reopens it
    @(negedge CLK);
    REFSEL = 2'd2;
    first_load = edges + 4;
    repeat (6) begin
      @(posedge CLK);
      #(T / 4);
      check_boost(first_load, "change in window, first");
    end
    @(negedge CLK);
    REFSEL = 2'd1;
    load_edge = edges + 3;
    repeat (3) begin
      @(posedge CLK);
      #(T / 4);
      check_boost(first_load, "change in window, old window");
    end
    check(VSEL === 4'b0010, "change in window: second code loaded");
    expect_ready(load_edge, 20, "change in window");

    // PD rising inside the boost window clears BOOST at once
    @(negedge CLK);
    PD = 1'b1;
    #0.01;
    check_power_down("PD before window");
    @(negedge CLK);
    #(T / 5);
    PD = 1'b0;
    load_edge = edges + 3;
    repeat (5) begin
      @(posedge CLK);
      #(T / 4);
      check_boost(load_edge, "PD in window");
    end
    check(BOOST === 1'b1, "PD in window: window open");
    #(T / 4);
    PD = 1'b1;
    #0.01;
    check_power_down("PD in window");
    #(3 * T);
    check_power_down("PD in window, later");
    wake_up(N_MIN, 1, 1'b0, "after PD in window");
    expect_reads(1, "read after PD in window");

    // PD during a read aborts it at once
    @(negedge CLK);
    RD = 1'b1;
    @(posedge CLK);
    #(T / 4);
    RD = 1'b0;
    #(2 * T);
    check(ISO_EN === 1'b1, "abort: read in C2B");
    PD = 1'b1;
    #0.01;
    check_power_down("abort");
    clear_toggles();
    #(6 * T);
    check(all_toggles() == 0, "abort: enables static in power-down");
    check_power_down("abort, later");
    wake_up(0, 3, 1'b0, "after abort");
    expect_reads(1, "read after abort");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sa_seq_tb failed");
    $finish;
  end

endmodule
