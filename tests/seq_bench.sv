// Self-checking testbench of sa_seq through the real-number model of the macro
`timescale 1ns / 1ps

module seq_bench;

  localparam realtime T = 2.5;
  localparam int N_MIN = 8;
  localparam int BOOST_PERIODS = 8;
  localparam real SIGNAL = 60e-3;
  localparam real SETTLED = 2e-3;
  localparam realtime LIMIT = 20000.0;

  logic CLK = 1'b0, RD = 1'b0, PD = 1'bx;
  logic [5:0] WAKE = 6'd0;
  logic [1:0] REFSEL = 2'd0;
  real BL [0:7];
  wire [7:0] DOUT;
  wire READY;
  real vref_far;

  sa_macro_model model (.*);

  always #(T / 2) CLK = ~CLK;

  // Phase enables as {PREI, PREO, BIAS, CAN, REFR, REFB, ISO, SAE}
  wire [7:0] phases = {model.PREI_EN, model.PREO_EN, model.BIAS_EN, model.CAN_EN, model.REFR_EN,
                       model.REFB_EN, model.ISO_EN, model.SAE_EN};

  typedef enum {POWER_DOWN, IDLE, C1, C2A, C2B, SAE, UNKNOWN} state_t;

  function automatic state_t decode(input logic [7:0] enables);
    case (enables)
      8'b1100_0000: return POWER_DOWN;
      8'b1110_0000: return IDLE;
      8'b0011_0000: return C1;
      8'b0100_1100: return C2A;
      8'b0100_1010: return C2B;
      8'b0000_0001: return SAE;
      default: return UNKNOWN;
    endcase
  endfunction

  int checks = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic int wait_units(input int wake);
    return (wake > N_MIN) ? wake : N_MIN;
  endfunction

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Clock edges, and READY and RD as each rising edge samples them
  int edges = 0;
  logic ready_before = 1'b0, rd_before = 1'b0, ready_at_edge = 1'b0, rd_at_edge = 1'b0;

  always @(posedge CLK) begin
    edges++;
    ready_at_edge = ready_before;
    rd_at_edge = rd_before;
    accept_edge();
  end

  always @(negedge CLK) begin
    #(T / 2 - 0.05);
    ready_before = READY;
    rd_before = RD;
  end

  // Phase order
  // Every change of the enables is decoded 1 ps later, and each state must follow the one
  // before in the read order and last its own number of half periods.
  state_t state = UNKNOWN;
  realtime entered = 0.0;
  int reads_started = 0;

  function automatic bit follows(input state_t previous, input state_t current);
    if (current == POWER_DOWN) return 1'b1;
    case (previous)
      POWER_DOWN: return current == IDLE;
      IDLE: return current == C1;
      C1: return current == C2A;
      C2A: return current == C2B;
      C2B: return current == SAE;
      SAE: return current == IDLE;
      default: return 1'b0;
    endcase
  endfunction

  function automatic realtime length(input state_t phase);
    case (phase)
      C1: return T;
      C2A, C2B: return T / 2;
      SAE: return 1.5 * T;
      default: return 0.0;
    endcase
  endfunction

  always @(phases) begin
    state_t next;
    realtime spent;
    #0.001;
    next = decode(phases);
    if (next != state && PD !== 1'bx) begin
      spent = $realtime - entered;
      check(next != UNKNOWN, $sformatf("enables %b are no phase", phases));
      check(follows(state, next), $sformatf("phase %s after %s", next.name(), state.name()));
      if (next != POWER_DOWN && length(state) > 0.0)
        check(magnitude(spent - length(state)) < 0.01,
              $sformatf("%s lasted %0.3f ns", state.name(), spent));
      if (state == IDLE && next == C1) begin
        check(spent > T / 2 - 0.01, $sformatf("precharge lasted %0.3f ns", spent));
        check(ready_at_edge === 1'b1 && rd_at_edge === 1'b1,
              $sformatf("read started with READY %b and RD %b", ready_at_edge, rd_at_edge));
        reads_started++;
      end
      state = next;
      entered = $realtime;
    end
  end

  // DOUT moves only while SAE is high, or when LATRST clears it
  realtime sae_rise = -1.0;
  int sae_pulses = 0;

  always @(posedge model.SAE_EN) begin
    sae_rise = $realtime;
    sae_pulses++;
  end

  always @(DOUT) if (PD !== 1'bx)
    check(model.SAE_EN === 1'b1 || model.LATRST === 1'b1,
          $sformatf("DOUT moved to %b outside SAE", DOUT));

  function automatic int tap_of(input logic [3:0] select);
    case (select)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // Accepted reads
  // Every edge that sees RD and READY high, four or more edges after the last read started,
  // must start a read. The read keeps VSEL and BOOST from that edge through the edge that ends
  // its SAE. With own_bitlines set, the bench drives each such read with a pattern about the
  // tap selected at its edge and checks its DOUT at the end of the cycle.
  int accepted = 0, last_accept = -100, read_end = -100;
  bit own_bitlines = 1'b0;
  integer read_seed = 11;

  task automatic follow_read(input int edge_index, input int tap);
    realtime start = $realtime;
    logic [7:0] pattern = $random(read_seed);
    bit drive = own_bitlines;
    int pulses = sae_pulses;
    if (drive) begin
      #0.3;
      foreach (BL[i]) BL[i] = model.v_tap[tap] + (pattern[i] ? SIGNAL : -SIGNAL);
    end
    #(start + 0.75 * T - $realtime);
    if (PD !== 1'b0) return;
    check(decode(phases) == C1, $sformatf("RD edge %0d saw READY high and started no read",
                                          edge_index));
    if (!drive) return;
    #(start + 4 * T + 0.01 - $realtime);
    if (PD !== 1'b0) return;
    check(sae_pulses == pulses + 1 && magnitude(sae_rise - start - 2.5 * T) < 0.01,
          $sformatf("read of edge %0d has no SAE at 6.25 ns", edge_index));
    check(DOUT === pattern, $sformatf("read of edge %0d at tap %0d: DOUT %b, expected %b",
                                      edge_index, tap, DOUT, pattern));
  endtask

  task automatic accept_edge();
    if (PD === 1'b0 && rd_at_edge === 1'b1 && ready_at_edge === 1'b1 && edges >= last_accept + 4)
    begin
      last_accept = edges;
      read_end = edges + 4;
      accepted++;
      fork
        follow_read(edges, tap_of(model.VSEL));
      join_none
    end
  endtask

  always @(posedge PD) begin
    last_accept = -100;
    read_end = -100;
  end

  always @(model.VSEL or model.BOOST)
    check(PD !== 1'b0 || edges > read_end,
          $sformatf("VSEL %b BOOST %b moved inside the read of edge %0d", model.VSEL, model.BOOST,
                    last_accept));

  // Power-down
  task automatic check_power_down(input string where);
    check(decode(phases) == POWER_DOWN, $sformatf("%s: enables %b in power-down", where, phases));
    check({model.LATRST, model.EN, model.BOOST, model.PARK, READY} === 5'b10010,
          {where, ": LATRST EN BOOST PARK READY"});
    check(model.VSEL === 4'b0000 && model.BSEL === 4'b0000, {where, ": VSEL and BSEL cleared"});
    check(DOUT === 8'h00, $sformatf("%s: DOUT %b in power-down", where, DOUT));
    model.advance();
    check(magnitude(vref_far) < 1e-9, $sformatf("%s: VREF %0.4f V, not parked", where, vref_far));
  endtask

  task automatic power_down(input string where);
    PD = 1'b1;
    #0.01;
    check_power_down(where);
    repeat (3) @(posedge CLK);
    #(T / 4);
    check_power_down({where, ", three periods on"});
  endtask

  // BOOST is high from the edge that loads a code for BOOST_PERIODS periods
  task automatic check_boost(input int load_edge, input string where);
    bit open = edges >= load_edge && edges < load_edge + BOOST_PERIODS;
    check(model.BOOST === open, $sformatf("%s: BOOST %b at edge %0d after load", where, model.BOOST,
                                          edges - load_edge));
  endtask

  // READY must rise exactly 4 x max(WAKE, N_MIN) periods after the code load, with VREF within
  // 2 mV of its tap in the model by then.
  task automatic expect_ready(input int load_edge, input string where);
    int expected = load_edge + 4 * wait_units(WAKE);
    int rise = -1;
    real error;
    while (edges < expected + 8) begin
      @(posedge CLK);
      #(T / 4);
      if (edges >= load_edge) check_boost(load_edge, where);
      if (READY === 1'b1) begin
        rise = edges;
        break;
      end
    end
    check(rise == expected, $sformatf("%s: READY at edge %0d after load, expected %0d", where,
                                      rise - load_edge, expected - load_edge));
    check(model.VSEL === 4'b0001 << REFSEL && model.BSEL === model.VSEL,
          $sformatf("%s: VSEL %b for REFSEL %0d", where, model.VSEL, REFSEL));
    model.advance();
    error = vref_far - model.v_tap[REFSEL];
    check(magnitude(error) <= SETTLED, $sformatf("%s: VREF %0.2f mV off its tap at READY", where,
                                                  error * 1e3));
  endtask

  // Releases PD in the low half of a period, then checks EN, the code load and READY
  task automatic wake_up(input int wake, input int code, input bit hold_rd, input string where);
    int release_edge, en_edge = -1;
    WAKE = wake;
    REFSEL = code;
    RD = hold_rd;
    @(negedge CLK);
    #(T / 5);
    PD = 1'b0;
    release_edge = edges;
    repeat (3) begin
      @(posedge CLK);
      #(T / 4);
      if (model.EN === 1'b1 && en_edge < 0) en_edge = edges - release_edge;
      check_boost(release_edge + 3, where);
    end
    check(en_edge == 2, $sformatf("%s: EN at edge %0d after PD fell", where, en_edge));
    expect_ready(release_edge + 3, where);
  endtask

  // Reads
  // Each read gets its own pattern at 60 mV about the tap, set after the SAE of the read before.
  integer pattern_seed = 7;

  task automatic set_bitlines(input logic [7:0] pattern);
    foreach (BL[i]) BL[i] = model.v_tap[REFSEL] + (pattern[i] ? SIGNAL : -SIGNAL);
  endtask

  // Issues n reads back to back from the next rising edge, which must find READY high
  task automatic expect_reads(input int n, input string where);
    logic [7:0] pattern;
    realtime start;
    int pulses;
    @(negedge CLK);
    RD = 1'b1;
    @(posedge CLK);
    start = $realtime;
    for (int i = 0; i < n; i++) begin
      pattern = $random(pattern_seed);
      pulses = sae_pulses;
      #0.3;
      set_bitlines(pattern);
      if (i == n - 1) begin
        @(negedge CLK);
        RD = 1'b0;
      end
      #(start + 4 * T * (i + 1) + 0.01 - $realtime);
      check(sae_pulses == pulses + 1 && magnitude(sae_rise - start - 4 * T * i - 2.5 * T) < 0.01,
            $sformatf("%s: read %0d has no SAE at 6.25 ns", where, i));
      check(DOUT === pattern, $sformatf("%s: read %0d DOUT %b, expected %b", where, i, DOUT,
                                        pattern));
    end
    repeat (2) @(posedge CLK);
    #(T / 4);
    check(decode(phases) == IDLE, $sformatf("%s: enables %b after the reads", where, phases));
  endtask

  // Starts a read and raises PD at a given time into it
  // RD falls 0.1 ns after the edge, since the sequencer's flops see the edge only behind the
  // clock gate's cells, and RD taken low in the edge's own time step would start no read.
  task automatic power_down_in_read(input realtime into, input string where);
    realtime start;
    @(negedge CLK);
    RD = 1'b1;
    @(posedge CLK);
    start = $realtime;
    set_bitlines(8'hFF);
    #0.1;
    RD = 1'b0;
    #(start + into - $realtime);
    power_down(where);
  endtask

  // A REFSEL change reaches the code in use on the third rising edge after it. With READY high
  // that edge only clears READY, and the code follows on the next one.
  task automatic change_refsel(input int code, output int load_edge);
    @(negedge CLK);
    REFSEL = code;
    load_edge = edges + ((READY === 1'b1) ? 4 : 3);
  endtask

  // REFSEL change near reads
  // RD rises half a period ahead of its edge and stays high until a given number of reads have
  // started, while REFSEL moves to a new code lead ns before that edge (negative leads fall
  // inside the reads). READY must be low from the third edge that sees the new code. The code
  // must load on the first edge that finds READY low and no read left, counting the edge that
  // ends SAE as part of the read, and READY must then take the full count. The monitors above
  // check each read's DOUT and that VSEL and BOOST hold through it.
  task automatic refsel_near_reads(input int code, input realtime lead, input int reads,
                                   input string where);
    realtime rd_edge;
    int target = accepted + reads;
    logic [3:0] old_select = model.VSEL;
    int first_edge, load_edge, expected, last_before;
    bit ready_then;

    own_bitlines = 1'b1;
    @(posedge CLK);
    rd_edge = $realtime + 6 * T;
    fork
      begin
        #(rd_edge - T / 2 - $realtime);
        RD = 1'b1;
        fork
          wait (accepted >= target);
          #((4 * wait_units(WAKE) + 40) * T);
        join_any
        disable fork;
        check(accepted == target, $sformatf("%s: %0d of %0d reads started", where,
                                            accepted - target + reads, reads));
        @(negedge CLK);
        RD = 1'b0;
      end
      begin
        #(rd_edge - lead - $realtime);
        REFSEL = code;
        first_edge = edges + 1;
        load_edge = -1;
        while (load_edge < 0 && edges < first_edge + 12) begin
          @(posedge CLK);
          if (edges == first_edge + 2) begin
            ready_then = ready_at_edge;
            last_before = last_accept;
          end
          #(T / 4);
          if (edges >= first_edge + 2)
            check(READY === 1'b0, $sformatf("%s: READY high at edge %0d after the change", where,
                                            edges - first_edge));
          if (model.VSEL !== old_select) load_edge = edges;
          else check(model.BOOST === 1'b0, $sformatf("%s: BOOST before the load", where));
        end
        expected = first_edge + 2 + (ready_then ? 1 : 0);
        if (last_before + 5 > expected) expected = last_before + 5;
        check(load_edge == expected, $sformatf("%s: code loaded at edge %0d after the change, expected %0d",
                                               where, load_edge - first_edge,
                                               expected - first_edge));
        if (load_edge < 0) load_edge = expected;
        check_boost(load_edge, where);
        expect_ready(load_edge, where);
      end
    join
    repeat (6) @(posedge CLK);
    #(T / 4);
    check(decode(phases) == IDLE, $sformatf("%s: enables %b after the reads", where, phases));
    own_bitlines = 1'b0;
  endtask

  // REFSEL taken back before its load
  // REFSEL moves a quarter period into a read and returns one period later, so the second
  // synchroniser stage holds the new code for one edge only. Nothing may load and BOOST must
  // stay low, but READY must fall and take the full count from the edge that saw the change.
  task automatic refsel_taken_back(input int code, input string where);
    logic [3:0] old_select = model.VSEL;
    int old_code = REFSEL;
    int target = accepted + 2;
    int first_edge, rise = -1;

    own_bitlines = 1'b1;
    @(negedge CLK);
    RD = 1'b1;
    @(posedge CLK);
    #(T / 4);
    REFSEL = code;
    first_edge = edges + 1;
    @(posedge CLK);
    #(T / 4);
    REFSEL = old_code;
    while (rise < 0 && edges < first_edge + 4 * wait_units(WAKE) + 10) begin
      @(posedge CLK);
      #(T / 4);
      check(model.VSEL === old_select && model.BOOST === 1'b0,
            $sformatf("%s: VSEL %b BOOST %b at edge %0d after the change", where, model.VSEL,
                      model.BOOST, edges - first_edge));
      if (edges >= first_edge + 2 && READY === 1'b1) rise = edges;
    end
    check(rise == first_edge + 2 + 4 * wait_units(WAKE),
          $sformatf("%s: READY at edge %0d after the change, expected %0d", where,
                    rise - first_edge, 2 + 4 * wait_units(WAKE)));
    fork
      wait (accepted >= target);
      #(10 * T);
    join_any
    disable fork;
    check(accepted == target, $sformatf("%s: %0d of 2 reads started", where,
                                        accepted - target + 2));
    @(negedge CLK);
    RD = 1'b0;
    repeat (6) @(posedge CLK);
    #(T / 4);
    check(decode(phases) == IDLE, $sformatf("%s: enables %b after the reads", where, phases));
    own_bitlines = 1'b0;
  endtask

  int wake_codes[5] = '{0, 1, N_MIN - 1, N_MIN, 63};
  int leads[5] = '{0, 1, 2, 3, 4};
  int codes[13] = '{3, 0, 2, 1, 3, 0, 2, 1, 3, 0, 2, 1, 3};
  realtime phase_points[6] = '{0.6, 2.5, 4.4, 5.6, 6.5, 8.0};
  string phase_names[6] = '{"PRE", "C1", "C2A", "C2B", "SAE before the latch resolves",
                            "SAE after the latch resolves"};

  initial begin
    int load_edge, reads;
    realtime start;

    foreach (BL[i]) BL[i] = 0.0;

    // Power-up
    // PD is raised just after time 0, so that the RTL sees its edge.
    #0.1;
    power_down("power-up");

    // Wake floor and count
    foreach (wake_codes[i]) begin
      wake_up(wake_codes[i], i % 4, 1'b0, $sformatf("WAKE %0d", wake_codes[i]));
      expect_reads(1, $sformatf("WAKE %0d, read", wake_codes[i]));
      @(negedge CLK);
      power_down($sformatf("WAKE %0d, PD again", wake_codes[i]));
    end

    // RD held high before READY
    // The first read starts on the edge after READY and the reads then run back to back.
    reads = reads_started;
    wake_up(20, 2, 1'b1, "RD before READY");
    check(reads_started == reads, "RD before READY: a read started before READY");
    set_bitlines(8'b0101_1100);
    @(posedge CLK);
    start = $realtime;
    #(0.75 * T);
    check(decode(phases) == C1 && reads_started == reads + 1,
          "RD before READY: read not started one edge after READY");
    #(start + 4 * T + 0.01 - $realtime);
    check(DOUT === 8'b0101_1100, $sformatf("RD before READY: first DOUT %b", DOUT));
    RD = 1'b0;
    repeat (8) @(posedge CLK);

    // Back to back
    expect_reads(1, "single read");
    expect_reads(4, "back to back");

    // PD in each read phase
    foreach (phase_points[i]) begin
      power_down_in_read(phase_points[i], $sformatf("PD in %s", phase_names[i]));
      wake_up(N_MIN, 3 - i % 4, 1'b0, $sformatf("after PD in %s", phase_names[i]));
      expect_reads(2, $sformatf("after PD in %s, reads", phase_names[i]));
    end

    // PD inside the boost window
    @(negedge CLK);
    power_down("PD before the window");
    @(negedge CLK);
    #(T / 5);
    WAKE = 0;
    REFSEL = 3;
    PD = 1'b0;
    load_edge = edges + 3;
    repeat (7) begin
      @(posedge CLK);
      #(T / 4);
      if (edges >= load_edge) check_boost(load_edge, "PD in window");
    end
    check(model.BOOST === 1'b1, "PD in window: window not open");
    power_down("PD in window");
    wake_up(0, 3, 1'b0, "after PD in window");
    expect_reads(2, "after PD in window, reads");

    // REFSEL change while READY is high
    change_refsel(0, load_edge);
    repeat (3) @(posedge CLK);
    #(T / 4);
    check(READY === 1'b0, "change with READY high: READY still high after the load");
    expect_ready(load_edge, "change with READY high");
    expect_reads(2, "change with READY high, reads");

    // REFSEL change zero to four periods ahead of the RD edge, two reads asked for
    foreach (leads[k])
      refsel_near_reads(codes[k], leads[k] * T + T / 2, 2,
                        $sformatf("change %0d periods before RD", leads[k]));

    // REFSEL change in each period of a read, two reads asked for
    for (int period = 0; period < 4; period++)
      refsel_near_reads(codes[5 + period], -(period * T + T / 4), 2,
                        $sformatf("change in period %0d of a read", period + 1));

    // REFSEL change in each period of the second of four back-to-back reads
    for (int period = 0; period < 4; period++)
      refsel_near_reads(codes[9 + period], -(4 * T + period * T + T / 4), 4,
                        $sformatf("change in period %0d of the second back-to-back read",
                                  period + 1));

    // REFSEL taken back inside a read
    refsel_taken_back((REFSEL + 2) % 4, "change taken back");

    // REFSEL changes twice while READY is low, and RD is ignored meanwhile
    WAKE = 12;
    change_refsel(1, load_edge);
    repeat (10) @(posedge CLK);
    check(READY === 1'b0, "first change: READY high");
    reads = reads_started;
    change_refsel(3, load_edge);
    RD = 1'b1;
    expect_ready(load_edge, "second change with READY low");
    check(reads_started == reads, "second change: a read started while READY was low");
    RD = 1'b0;
    repeat (6) @(posedge CLK);
    expect_reads(3, "after two changes, reads");

    // A change inside the boost window reopens it
    change_refsel(2, load_edge);
    repeat (6) @(posedge CLK);
    change_refsel(0, load_edge);
    expect_ready(load_edge, "change in window");
    expect_reads(1, "change in window, read");

    @(negedge CLK);
    power_down("end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(LIMIT);
    $fatal(1, "seq_bench: not finished after %0.0f ns", LIMIT);
  end

endmodule
