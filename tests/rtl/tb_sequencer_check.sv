`timescale 1ns/1ps

module tb_sequencer_check;

  localparam int PERIOD = 1000;
  parameter int WARMUP_CYCLES = 2;
  localparam int RANDOM_PULSES = 600;
  localparam int PLAN_SIZE = 1024;
  localparam int REPORT_LIMIT = 20;

  // control word {sink_en, dump, ls1, hs2, ls2, hs1, dis, cv_en, pass2, ret1, pass1, ret2}
  localparam logic [11:0] IDLE_WORD       = 12'b0000001_00000;
  localparam logic [11:0] DISCHARGE_WORD  = 12'b0000001_00000;

  // current mode
  localparam logic [11:0] WARMUP_WORD     = 12'b1100000_00000;
  localparam logic [11:0] PRECLOSE_C_WORD = 12'b1110000_00000;
  localparam logic [11:0] CATHODIC_WORD   = 12'b1011000_00000;
  localparam logic [11:0] RELEASE_C_WORD  = 12'b1110000_00000;
  localparam logic [11:0] INTERPHASE_WORD = 12'b1000000_00000;
  localparam logic [11:0] PRECLOSE_A_WORD = 12'b1100100_00000;
  localparam logic [11:0] ANODIC_WORD     = 12'b1000110_00000;
  localparam logic [11:0] RELEASE_A_WORD  = 12'b1100100_00000;
  localparam logic [11:0] RESIDUAL_WORD   = 12'b1100000_00000;

  // voltage mode: the pass device closes one cycle before its return switch and opens one cycle before it
  localparam logic [11:0] V_WARMUP_WORD     = 12'b0000000_10000;
  localparam logic [11:0] V_PRECLOSE_C_WORD = 12'b0000000_11000;
  localparam logic [11:0] V_CATHODIC_WORD   = 12'b0000000_11100;
  localparam logic [11:0] V_RELEASE_C_WORD  = 12'b0000000_10100;
  localparam logic [11:0] V_INTERPHASE_WORD = 12'b0000000_10000;
  localparam logic [11:0] V_PRECLOSE_A_WORD = 12'b0000000_10010;
  localparam logic [11:0] V_ANODIC_WORD     = 12'b0000000_10011;
  localparam logic [11:0] V_RELEASE_A_WORD  = 12'b0000000_10001;
  localparam logic [11:0] V_RESIDUAL_WORD   = 12'b0000000_10000;

  // stimulus during a pulse
  localparam int QUIET = 0;
  localparam int SCRAMBLE = 1;
  localparam int MOVE_LIMITS = 2;
  localparam int FLIP_MODE = 3;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        trigger = 1'b0;
  logic        ramp = 1'b1;
  logic [5:0]  code_low = 6'd0;
  logic [5:0]  code_high = 6'd63;
  logic [6:0]  width = 7'd4;
  logic [4:0]  gap = 5'd4;
  logic [6:0]  discharge = 7'd4;
  logic        mode = 1'b0;
  wire  [62:0] therm;
  wire         sink_en, dump, hs1, hs2, ls1, ls2, dis, busy;
  wire         cv_en, pass1, pass2, ret1, ret2;
  wire  [5:0]  code;

  wistim_sequencer #(.WARMUP_CYCLES(WARMUP_CYCLES)) dut (
    .clk(clk), .rst_n(rst_n), .trigger(trigger), .ramp(ramp),
    .code_low(code_low), .code_high(code_high),
    .width(width), .gap(gap), .discharge(discharge), .mode(mode),
    .therm(therm), .sink_en(sink_en), .dump(dump),
    .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .dis(dis),
    .cv_en(cv_en), .pass1(pass1), .pass2(pass2), .ret1(ret1), .ret2(ret2),
    .code(code), .busy(busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  integer seed = 20261;
  int failures = 0;
  int cycles_compared = 0;
  int pulses_run = 0;

  function automatic int pick(input int low, input int high);
    pick = low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // REFERENCE MODEL
  // An accepted trigger writes the whole pulse out as one control word a cycle.
  logic [11:0] plan [0:PLAN_SIZE-1];
  int         plan_length = 0;
  int         plan_index = 0;
  bit         model_active = 0;
  bit         model_voltage = 0;
  bit         last_accepted_voltage = 0;
  logic [11:0] expected_word = 12'b0;
  logic [5:0] expected_code = 6'd0;
  bit         expected_busy = 0;
  int         edges_since_release = 0;
  int         edges_in_reset = 0;
  bit         trigger_seen_1 = 1, trigger_seen_2 = 1, trigger_seen_3 = 1;
  bit         gate_expected = 0;

  logic [5:0] accepted_low, accepted_high;
  logic [6:0] last_width, last_discharge;
  logic [4:0] last_gap;
  logic [5:0] last_low, last_high;
  logic       last_ramp, last_mode;
  bit         limits_moved, every_input_moved, mode_moved;

  // coverage
  int cover_width0, cover_width1, cover_width127;
  int cover_gap0, cover_gap1, cover_gap2, cover_gap31;
  int cover_discharge0, cover_discharge127, cover_crossed_limits;
  int cover_limits_moved, cover_trigger_busy, cover_scrambled, cover_reset_in_pulse, cover_dis_in_reset;
  int cover_ramp_up, cover_ramp_down, cover_keep_high, cover_keep_low, cover_code63;
  int cover_voltage, cover_to_voltage, cover_to_current, cover_mode_moved, cover_reset_in_voltage;
  int cover_voltage_width1, cover_voltage_width127, cover_voltage_gap0;

  task automatic append(input int cycles, input logic [11:0] word);
    for (int i = 0; i < cycles; i++) begin
      plan[plan_length] = word;
      plan_length++;
    end
  endtask

  task automatic plan_pulse;
    int phase_width, interphase, discharge_cycles;

    phase_width = width;
    interphase = (gap < 2) ? 0 : gap - 2;
    discharge_cycles = (discharge == 0) ? 1 : discharge;

    plan_length = 0;
    if (mode) begin
      append(WARMUP_CYCLES, V_WARMUP_WORD);
      append(1, V_PRECLOSE_C_WORD);
      append(phase_width, V_CATHODIC_WORD);
      append(1, V_RELEASE_C_WORD);
      append(interphase, V_INTERPHASE_WORD);
      append(1, V_PRECLOSE_A_WORD);
      append(phase_width, V_ANODIC_WORD);
      append(1, V_RELEASE_A_WORD);
      append(1, V_RESIDUAL_WORD);
    end else begin
      append(WARMUP_CYCLES, WARMUP_WORD);
      append(1, PRECLOSE_C_WORD);
      append(phase_width, CATHODIC_WORD);
      append(1, RELEASE_C_WORD);
      append(interphase, INTERPHASE_WORD);
      append(1, PRECLOSE_A_WORD);
      append(phase_width, ANODIC_WORD);
      append(1, RELEASE_A_WORD);
      append(1, RESIDUAL_WORD);
    end
    append(discharge_cycles, DISCHARGE_WORD);
  endtask

  function automatic logic [5:0] clamp(input logic [5:0] value, input logic [5:0] low, input logic [5:0] high);
    if (low > high)
      return high;
    if (value > high)
      return high;
    if (value < low)
      return low;
    return value;
  endfunction

  task automatic step_code;
    if (ramp) begin
      if (expected_code < code_high) begin
        expected_code = expected_code + 1;
        cover_ramp_up++;
      end else
        cover_keep_high++;
    end else begin
      if (expected_code > code_low) begin
        expected_code = expected_code - 1;
        cover_ramp_down++;
      end else
        cover_keep_low++;
    end
  endtask

  task automatic note_accept;
    if (width == 1) cover_width1++;
    if (width == 127) cover_width127++;
    if (gap == 0) cover_gap0++;
    if (gap == 1) cover_gap1++;
    if (gap == 2) cover_gap2++;
    if (gap == 31) cover_gap31++;
    if (discharge == 0) cover_discharge0++;
    if (discharge == 127) cover_discharge127++;
    if (code_low > code_high) cover_crossed_limits++;
    if (mode) begin
      cover_voltage++;
      if (width == 1) cover_voltage_width1++;
      if (width == 127) cover_voltage_width127++;
      if (gap == 0) cover_voltage_gap0++;
    end
    if (mode && !last_accepted_voltage) cover_to_voltage++;
    if (!mode && last_accepted_voltage) cover_to_current++;
    last_accepted_voltage = mode;
    model_voltage = mode;
    accepted_low = code_low;
    accepted_high = code_high;
    limits_moved = 0;
    mode_moved = 0;
    every_input_moved = 1;
  endtask

  task automatic note_active_edge;
    if (code_low != accepted_low || code_high != accepted_high)
      limits_moved = 1;
    if (mode != model_voltage)
      mode_moved = 1;
    if (width == last_width || gap == last_gap || discharge == last_discharge ||
        code_low == last_low || code_high == last_high || ramp == last_ramp || mode == last_mode)
      every_input_moved = 0;
  endtask

  task automatic reset_model;
    if (model_active) begin
      cover_reset_in_pulse++;
      if (model_voltage)
        cover_reset_in_voltage++;
    end
    model_active = 0;
    plan_length = 0;
    plan_index = 0;
    expected_word = 12'b0;
    expected_code = 6'd0;
    expected_busy = 0;
    edges_since_release = 0;
    trigger_seen_1 = 1;
    trigger_seen_2 = 1;
    trigger_seen_3 = 1;
  endtask

  // The stimulus never moves rst_n on a clock edge, so these two cannot race.
  // dis rises on the second edge of a reset held that long, else on the second
  // edge after the release.
  always @(negedge rst_n) begin
    reset_model();
    edges_in_reset = 0;
  end

  always @(posedge clk) begin
    if (!rst_n) begin
      reset_model();
      gate_expected = 0;
      if (edges_in_reset == 1)
        cover_dis_in_reset++;
      if (edges_in_reset < 2)
        edges_in_reset++;
      if (edges_in_reset >= 2)
        expected_word = IDLE_WORD;
    end else begin
      if (edges_since_release < 2)
        edges_since_release++;
      gate_expected = model_active || (trigger_seen_2 && !trigger_seen_3);

      if (model_active) begin
        note_active_edge();
        if (trigger_seen_2 && !trigger_seen_3)
          cover_trigger_busy++;
        if (plan_index < plan_length) begin
          expected_word = plan[plan_index];
          plan_index++;
        end else begin
          step_code();
          model_active = 0;
          expected_busy = 0;
          if (limits_moved) cover_limits_moved++;
          if (mode_moved) cover_mode_moved++;
          if (every_input_moved) cover_scrambled++;
        end
      end else if (trigger_seen_2 && !trigger_seen_3) begin
        if (width == 0)
          cover_width0++;
        else begin
          note_accept();
          plan_pulse();
          expected_code = clamp(expected_code, code_low, code_high);
          if (expected_code == 63) cover_code63++;
          expected_word = plan[0];
          plan_index = 1;
          model_active = 1;
          expected_busy = 1;
        end
      end

      if (!model_active)
        expected_word = (edges_since_release >= 2 || edges_in_reset >= 2) ? IDLE_WORD : 12'b0;

      trigger_seen_3 = trigger_seen_2;
      trigger_seen_2 = trigger_seen_1;
      trigger_seen_1 = trigger;
      last_width = width;
      last_gap = gap;
      last_discharge = discharge;
      last_low = code_low;
      last_high = code_high;
      last_ramp = ramp;
      last_mode = mode;
    end
  end

  // COMPARISON
  function automatic logic [62:0] thermometer(input logic [5:0] value);
    logic [62:0] lines;
    lines = '0;
    for (int k = 0; k < value; k++)
      lines[k] = 1'b1;
    return lines;
  endfunction

  wire [11:0] controls = {sink_en, dump, ls1, hs2, ls2, hs1, dis, cv_en, pass2, ret1, pass1, ret2};

  always @(negedge clk) begin
    cycles_compared++;
    if (controls !== expected_word ||
        busy !== expected_busy || code !== expected_code ||
        therm !== thermometer(expected_code)) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("mismatch at %0t ns: controls %b expected %b, busy %b expected %b, code %0d expected %0d, therm %s",
                 $time, controls, expected_word,
                 busy, expected_busy, code, expected_code,
                 therm === thermometer(expected_code) ? "ok" : "wrong");
    end
  end

  // CLOCK GATE
  // The gated clock may only pulse in a pulse or on a trigger edge.
  bit gated_seen = 0;
  int gated_edges = 0;

  always @(posedge dut.gated_clk) begin
    gated_seen = 1;
    gated_edges++;
  end

  always @(negedge clk) begin
    if (gated_seen != gate_expected) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("gated clock %s at %0t ns", gated_seen ? "ran while idle" : "missed an edge", $time);
    end
    gated_seen = 0;
  end

  // OUTPUT CHANGES ONLY AT CLOCK EDGES OR RESET
  realtime last_rise = -1.0;
  realtime last_reset_fall = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset_fall = $realtime;

  always @({controls, busy, code, therm})
    if ($realtime > 0 && $realtime != last_rise && $realtime != last_reset_fall) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("output changed between clock edges at %0t ns", $time);
    end

  // STIMULUS
  task automatic wait_into_cycle;
    @(posedge clk);
    #(pick(100, 900));
  endtask

  task automatic pulse_reset;
    int offset, cycles;

    offset = pick(100, 800);
    cycles = pick(0, 2);
    @(posedge clk);
    #(offset) rst_n = 1'b0;
    if (cycles == 0)
      #(pick(1, 880 - offset));
    else begin
      repeat (cycles) @(posedge clk);
      #(pick(100, 900));
    end
    rst_n = 1'b1;
  endtask

  task automatic scramble_inputs;
    ramp = ~ramp;
    width = width ^ 7'(pick(1, 127));
    gap = gap ^ 5'(pick(1, 31));
    discharge = discharge ^ 7'(pick(1, 127));
    code_low = code_low ^ 6'(pick(1, 63));
    code_high = code_high ^ 6'(pick(1, 63));
    mode = ~mode;
    trigger = pick(0, 1);
  endtask

  task automatic wait_idle;
    int quiet;

    quiet = 0;
    trigger = 1'b0;
    while (quiet < 5) begin
      @(posedge clk);
      quiet = model_active ? 0 : quiet + 1;
    end
  endtask

  task automatic run_pulse(input int pulse_width, input int pulse_gap, input int pulse_discharge,
                           input int low, input int high, input int ramp_up, input bit voltage,
                           input int stimulus, input bit with_reset);
    int hold, cycles, reset_cycle;
    bit seen_active;

    wait_into_cycle();
    width = pulse_width;
    gap = pulse_gap;
    discharge = pulse_discharge;
    code_low = low;
    code_high = high;
    ramp = ramp_up;
    mode = voltage;

    wait_into_cycle();
    trigger = 1'b1;
    hold = pick(1, 3);
    reset_cycle = with_reset ? pick(1, 2 * pulse_width + pulse_gap + 6) : -1;
    cycles = 0;
    seen_active = 0;
    pulses_run++;

    forever begin
      wait_into_cycle();
      cycles++;
      if (cycles >= hold && stimulus != SCRAMBLE)
        trigger = 1'b0;

      if (model_active) begin
        seen_active = 1;
        if (stimulus == SCRAMBLE)
          scramble_inputs();
        else if (stimulus == MOVE_LIMITS) begin
          code_low = pick(0, 63);
          code_high = pick(0, 63);
        end else if (stimulus == FLIP_MODE && pick(0, 2) == 0)
          mode = ~mode;
        if (cycles == reset_cycle)
          pulse_reset();
      end else if (seen_active || cycles > 6)
        break;
    end

    wait_idle();
  endtask

  function automatic int pick_width();
    case (pick(0, 9))
      0: return 0;
      1: return 1;
      2: return 127;
      3: return pick(13, 126);
      default: return pick(2, 12);
    endcase
  endfunction

  function automatic int pick_gap();
    case (pick(0, 9))
      0: return 0;
      1: return 1;
      2: return 2;
      3: return 31;
      default: return pick(3, 30);
    endcase
  endfunction

  function automatic int pick_discharge();
    case (pick(0, 19))
      0, 1: return 0;
      2: return 1;
      3: return 127;
      4, 5: return pick(21, 126);
      default: return pick(2, 20);
    endcase
  endfunction

  function automatic int pick_stimulus();
    case (pick(0, 4))
      0: return SCRAMBLE;
      1: return MOVE_LIMITS;
      2: return FLIP_MODE;
      default: return QUIET;
    endcase
  endfunction

  initial begin
    int low, high;

    $timeformat(-9, 0, "", 0);
    if ($value$plusargs("seed=%d", seed))
      $display("seed %0d from the command line", seed);

    // power up unknown, then reset
    #20 rst_n = 1'b1;
    #80 rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // directed pulses
    run_pulse(1, 0, 0, 0, 63, 1, 0, QUIET, 0);
    run_pulse(127, 31, 127, 0, 63, 1, 0, QUIET, 0);
    run_pulse(0, 5, 5, 0, 63, 1, 0, QUIET, 0);
    run_pulse(1, 1, 1, 40, 20, 0, 0, QUIET, 0);
    run_pulse(2, 2, 0, 40, 20, 1, 0, QUIET, 0);
    run_pulse(3, 31, 2, 0, 63, 1, 0, SCRAMBLE, 0);
    run_pulse(127, 0, 0, 63, 63, 1, 0, SCRAMBLE, 0);
    run_pulse(5, 4, 3, 10, 50, 0, 0, MOVE_LIMITS, 0);
    run_pulse(8, 6, 4, 0, 63, 1, 0, QUIET, 1);
    run_pulse(0, 0, 0, 0, 63, 0, 0, SCRAMBLE, 0);

    // voltage mode: current, voltage, current between pulses, the pin moved during a pulse, reset in a pulse
    run_pulse(6, 4, 3, 0, 63, 1, 0, QUIET, 0);
    run_pulse(6, 4, 3, 0, 63, 1, 1, QUIET, 0);
    run_pulse(6, 4, 3, 0, 63, 1, 0, QUIET, 0);
    run_pulse(1, 0, 0, 0, 63, 1, 1, QUIET, 0);
    run_pulse(127, 31, 127, 0, 63, 1, 1, QUIET, 0);
    run_pulse(4, 2, 2, 0, 63, 1, 1, FLIP_MODE, 0);
    run_pulse(4, 2, 2, 0, 63, 1, 0, FLIP_MODE, 0);
    run_pulse(3, 31, 2, 0, 63, 1, 1, SCRAMBLE, 0);
    run_pulse(8, 6, 4, 0, 63, 1, 1, QUIET, 1);

    // random pulses
    for (int i = 0; i < RANDOM_PULSES; i++) begin
      low = pick(0, 63);
      high = pick(0, 63);
      case (pick(0, 7))
        0: begin
          low = 63;
          high = 63;
        end
        1: high = 63;
        2: low = 0;
        3: ;
        default:
          if (low > high) begin
            int swap;
            swap = low;
            low = high;
            high = swap;
          end
      endcase
      run_pulse(pick_width(), pick_gap(), pick_discharge(), low, high, pick(0, 1), pick(0, 1),
                pick_stimulus(), pick(0, 29) == 0);
    end
    repeat (3) @(posedge clk);

    // COVERAGE
    $display("coverage: width0 %0d width1 %0d width127 %0d", cover_width0, cover_width1, cover_width127);
    $display("coverage: gap0 %0d gap1 %0d gap2 %0d gap31 %0d", cover_gap0, cover_gap1, cover_gap2, cover_gap31);
    $display("coverage: discharge0 %0d discharge127 %0d crossed_limits %0d", cover_discharge0,
             cover_discharge127, cover_crossed_limits);
    $display("coverage: limits_moved %0d trigger_while_busy %0d scrambled %0d reset_in_pulse %0d dis_in_reset %0d",
             cover_limits_moved, cover_trigger_busy, cover_scrambled, cover_reset_in_pulse, cover_dis_in_reset);
    $display("coverage: ramp_up %0d ramp_down %0d keep_high %0d keep_low %0d code63 %0d",
             cover_ramp_up, cover_ramp_down, cover_keep_high, cover_keep_low, cover_code63);
    $display("coverage: voltage %0d to_voltage %0d to_current %0d mode_moved %0d reset_in_voltage %0d",
             cover_voltage, cover_to_voltage, cover_to_current, cover_mode_moved, cover_reset_in_voltage);
    $display("coverage: voltage_width1 %0d voltage_width127 %0d voltage_gap0 %0d",
             cover_voltage_width1, cover_voltage_width127, cover_voltage_gap0);

    require_coverage("width0", cover_width0);
    require_coverage("width1", cover_width1);
    require_coverage("width127", cover_width127);
    require_coverage("gap0", cover_gap0);
    require_coverage("gap1", cover_gap1);
    require_coverage("gap2", cover_gap2);
    require_coverage("gap31", cover_gap31);
    require_coverage("discharge0", cover_discharge0);
    require_coverage("discharge127", cover_discharge127);
    require_coverage("crossed_limits", cover_crossed_limits);
    require_coverage("limits_moved", cover_limits_moved);
    require_coverage("trigger_while_busy", cover_trigger_busy);
    require_coverage("scrambled", cover_scrambled);
    require_coverage("reset_in_pulse", cover_reset_in_pulse);
    require_coverage("dis_in_reset", cover_dis_in_reset);
    require_coverage("ramp_up", cover_ramp_up);
    require_coverage("ramp_down", cover_ramp_down);
    require_coverage("keep_high", cover_keep_high);
    require_coverage("keep_low", cover_keep_low);
    require_coverage("code63", cover_code63);
    require_coverage("voltage", cover_voltage);
    require_coverage("to_voltage", cover_to_voltage);
    require_coverage("to_current", cover_to_current);
    require_coverage("mode_moved", cover_mode_moved);
    require_coverage("reset_in_voltage", cover_reset_in_voltage);
    require_coverage("voltage_width1", cover_voltage_width1);
    require_coverage("voltage_width127", cover_voltage_width127);
    require_coverage("voltage_gap0", cover_voltage_gap0);

    $display("pulses = %0d", pulses_run);
    $display("cycles_compared = %0d", cycles_compared);
    $display("gated_clock_share = %0.3f", real'(gated_edges) / cycles_compared);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS: sequencer matches the reference model");
    else
      $display("FAIL: %0d failures against the reference model", failures);
    $finish;
  end

  task automatic require_coverage(input string name, input int hits);
    if (hits < 3) begin
      failures++;
      $display("coverage miss: %s hit %0d times", name, hits);
    end
  endtask

endmodule
