// Real-number model of sulcus-senseamp around the sa_seq RTL, with its parameters from the file
// named by +params=FILE. VREF at the far column follows the boost ladder while BOOST is high, steps
// by the charge injected when BOOST falls and then settles on the main ladder, each as an exact
// exponential. Each column compares its bitline with VREF less its own offset when SAE rises,
// and DOUT takes the result t_sense(dV) = t0 + tau_L ln(VDD/|dV|) later, or goes unknown if SAE
// falls first.
`timescale 1ns / 1ps

module sa_macro_model (
  input  logic       CLK,
  input  logic       RD,
  input  logic       PD,
  input  logic [5:0] WAKE,
  input  logic [1:0] REFSEL,
  input  real        BL [0:7],
  output logic [7:0] DOUT,
  output logic       READY,
  output real        vref_far
);

  localparam int COLUMNS = 8;
  localparam realtime STEP = 0.1;

  // Sequencer
  logic PREI_EN, PREO_EN, BIAS_EN, CAN_EN, REFR_EN, REFB_EN, ISO_EN, SAE_EN, LATRST;
  logic EN, BOOST, PARK;
  logic [3:0] VSEL, BSEL;

  sa_seq sequencer (
    .CLK, .RD, .PD, .WAKE, .REFSEL,
    .PREI_EN, .PREO_EN, .BIAS_EN, .CAN_EN, .REFR_EN, .REFB_EN, .ISO_EN, .SAE_EN, .LATRST,
    .EN, .BOOST, .PARK, .VSEL, .BSEL, .READY
  );

  // Parameters
  real vdd;
  real v_tap [0:3];
  real boost_offset, tau_boost, boost_step, tau_main;
  real t0, tau_latch;
  real mu [0:COLUMNS-1];
  real sigma [0:COLUMNS-1];
  integer seed;
  real offset [0:COLUMNS-1];
  bit loaded = 1'b0;

  localparam int NAMES = 28;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "vdd_v";
      1, 2, 3, 4: return $sformatf("v_tap%0d_v", index - 1);
      5: return "boost_offset_v";
      6: return "tau_boost_ns";
      7: return "boost_step_v";
      8: return "tau_main_ns";
      9: return "t0_ns";
      10: return "tau_latch_ns";
      11, 12, 13, 14, 15, 16, 17, 18: return $sformatf("mu%0d_mv", index - 11);
      19, 20, 21, 22, 23, 24, 25, 26: return $sformatf("sigma%0d_mv", index - 19);
      default: return "seed";
    endcase
  endfunction

  task automatic read_parameters(input string path);
    real value [0:NAMES-1];
    bit seen [0:NAMES-1];
    integer file, fields, line_number;
    string line, name, first, extra;
    real number;
    int index;

    foreach (seen[i]) seen[i] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sa_macro_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if ($sscanf(line, "%s", first) < 1) continue;
      if (first.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %f %s", name, number, extra);
      if (fields != 2) $fatal(1, "sa_macro_model: %s line %0d is not 'name value': %s", path,
                              line_number, line);
      index = -1;
      for (int i = 0; i < NAMES; i++) if (name == parameter_name(i)) index = i;
      if (index < 0) $fatal(1, "sa_macro_model: %s line %0d: unknown name %s", path, line_number,
                            name);
      if (seen[index]) $fatal(1, "sa_macro_model: %s line %0d: %s given twice", path, line_number,
                              name);
      seen[index] = 1'b1;
      value[index] = number;
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "sa_macro_model: %s has no %s", path, parameter_name(i));

    vdd = value[0];
    foreach (v_tap[k]) v_tap[k] = value[1 + k];
    boost_offset = value[5];
    tau_boost = value[6];
    boost_step = value[7];
    tau_main = value[8];
    t0 = value[9];
    tau_latch = value[10];
    for (int i = 0; i < COLUMNS; i++) begin
      mu[i] = value[11 + i] * 1e-3;
      sigma[i] = value[19 + i] * 1e-3;
    end
    seed = int'(value[27]);

    // Sanity
    if (vdd <= 0.0) $fatal(1, "sa_macro_model: vdd_v must be positive");
    foreach (v_tap[k])
      if (v_tap[k] <= 0.0 || v_tap[k] >= vdd)
        $fatal(1, "sa_macro_model: v_tap%0d_v outside 0 to VDD", k);
    if (tau_boost <= 0.0 || tau_main <= 0.0 || tau_latch <= 0.0)
      $fatal(1, "sa_macro_model: time constants must be positive");
    foreach (sigma[i]) if (sigma[i] < 0.0) $fatal(1, "sa_macro_model: sigma%0d_mv is negative", i);
    if (real'(seed) != value[27]) $fatal(1, "sa_macro_model: seed must be an integer");
  endtask

  // Offset draw
  // $dist_normal works in integers, so we draw in microvolts.
  task automatic draw_offset(inout integer state, input int column, output real volts);
    volts = $dist_normal(state, int'(mu[column] * 1e6), int'(sigma[column] * 1e6)) * 1e-6;
  endtask

  // Sense time
  // A difference beyond VDD is taken as VDD, and a zero difference never resolves. t0 is the
  // fit's intercept at VDD and can be slightly negative, so the time is held at zero or more.
  function automatic real sense_time(input real dv);
    real magnitude = (dv < 0.0) ? -dv : dv;
    real time_ns;
    if (magnitude == 0.0) return 1.0e12;
    if (magnitude > vdd) magnitude = vdd;
    time_ns = t0 + tau_latch * $ln(vdd / magnitude);
    return (time_ns > 0.0) ? time_ns : 0.0;
  endfunction

  initial begin
    string path;
    integer state;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sa_macro_model: no +params=FILE given");
    read_parameters(path);
    state = seed;
    for (int i = 0; i < COLUMNS; i++) draw_offset(state, i, offset[i]);
    loaded = 1'b1;
    switch_drive();
  end

  // VREF at the far column
  // The drive in force since the last update is kept apart from the pins, so that every control
  // change first carries VREF to the present time under the old drive and then switches.
  typedef enum {PARKED, FLOATING, DRIVEN} drive_t;
  drive_t drive = PARKED;
  real goal, tau;
  bit boosting = 1'b0;
  real v_state = 0.0;
  realtime t_state = 0.0;

  function automatic int tap_index(input logic [3:0] select);
    case (select)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  task automatic advance();
    realtime now = $realtime;
    case (drive)
      PARKED: v_state = 0.0;
      DRIVEN: v_state = goal + (v_state - goal) * $exp(-(now - t_state) / tau);
      default: ;
    endcase
    t_state = now;
    vref_far = v_state;
  endtask

  // With no tap selected (EN is up one period before the first code load) VREF floats.
  task automatic switch_drive();
    int k = tap_index(VSEL);
    bit boost_now = (BOOST === 1'b1);
    advance();
    if (EN !== 1'b1) begin
      drive = PARKED;
      v_state = 0.0;
    end else begin
      if (boosting && !boost_now) v_state += boost_step;
      if (k < 0) drive = FLOATING;
      else begin
        drive = DRIVEN;
        goal = v_tap[k] + (boost_now ? boost_offset : 0.0);
        tau = boost_now ? tau_boost : tau_main;
      end
    end
    boosting = boost_now && (EN === 1'b1);
    vref_far = v_state;
  endtask

  initial vref_far = 0.0;

  always @(EN or BOOST or VSEL) if (loaded) switch_drive();

  always #(STEP) if (loaded) advance();

  // Columns
  initial DOUT = 'x;

  always @(LATRST) if (LATRST === 1'b1) DOUT = '0;

  for (genvar i = 0; i < COLUMNS; i++) begin : column
    real dv, delay;

    always @(posedge SAE_EN) begin
      advance();
      dv = BL[i] - vref_far - offset[i];
      delay = sense_time(dv);
      fork
        #(delay);
        @(negedge SAE_EN);
      join_any
      disable fork;

      // PD also ends SAE, and LATRST may not have risen yet in this time step.
      if (PD === 1'b1 || LATRST === 1'b1) DOUT[i] = 1'b0;
      else if (SAE_EN === 1'b1) DOUT[i] = (dv > 0.0);
      else DOUT[i] = 1'bx;
    end
  end

endmodule
