`timescale 1ns/1ps

module tb_sequencer_reset_sweep;

  localparam int PERIOD = 1000;
  parameter int WARMUP_CYCLES = 2;
  localparam realtime DIS_HOLDOFF = 1000.0;
  localparam int REPORT_LIMIT = 20;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        trigger = 1'b0;
  logic        ramp = 1'b1;
  logic [5:0]  code_low = 6'd0;
  logic [5:0]  code_high = 6'd63;
  logic [6:0]  width = 7'd3;
  logic [4:0]  gap = 5'd4;
  logic [6:0]  discharge = 7'd3;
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

  int failures = 0;
  int runs = 0;
  int held_runs = 0;
  int voltage_runs = 0;
  int hs_falls = 0;
  int pass_falls = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("%0t ns: %s", $time, message);
  endtask

  // DIS HOLD-OFF MONITOR
  // In voltage mode the pass devices are the high side.
  realtime last_hs_fall = -1.0e9;
  realtime least_holdoff = 1.0e9;

  always @(negedge hs1 or negedge hs2) begin
    last_hs_fall = $realtime;
    hs_falls++;
  end

  always @(negedge pass1 or negedge pass2) begin
    last_hs_fall = $realtime;
    pass_falls++;
  end

  always @(posedge dis)
    if ($realtime > 0) begin
      if ($realtime - last_hs_fall < least_holdoff)
        least_holdoff = $realtime - last_hs_fall;
      if ($realtime - last_hs_fall < DIS_HOLDOFF)
        fail($sformatf("dis rose %0.1f ns after a high-side switch opened", $realtime - last_hs_fall));
    end

  // ONE RUN
  // Reset is asserted at a given offset after the accepting edge, at a given
  // point of the cycle (ns after the rising edge), for a given time.
  task automatic run(input int pulse_width, input int pulse_gap, input int pulse_discharge, input bit voltage,
                     input int cycles, input int offset, input int hold);
    realtime asserted;

    rst_n = 1'b0;
    #(2 * PERIOD);
    @(posedge clk);
    #300 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    #300;
    width = pulse_width;
    gap = pulse_gap;
    discharge = pulse_discharge;
    mode = voltage;
    trigger = 1'b1;
    @(posedge clk);
    #300 trigger = 1'b0;
    @(posedge busy);
    repeat (cycles) @(posedge clk);
    #(offset);
    runs++;
    if (voltage)
      voltage_runs++;

    rst_n = 1'b0;
    asserted = $realtime;
    #0.001;
    if ({hs1, hs2, ls1, ls2, dump, sink_en, busy} !== 7'b0)
      fail($sformatf("reset %0d cycles into the pulse did not clear the switches at once: hs1 %b hs2 %b ls1 %b ls2 %b dump %b sink_en %b busy %b",
                     cycles, hs1, hs2, ls1, ls2, dump, sink_en, busy));
    if ({cv_en, pass1, pass2, ret1, ret2} !== 5'b0)
      fail($sformatf("reset %0d cycles into a pulse (mode %b) did not clear the voltage-mode controls at once: cv_en %b pass1 %b pass2 %b ret1 %b ret2 %b",
                     cycles, voltage, cv_en, pass1, pass2, ret1, ret2));
    if (dis !== 1'b0)
      fail("dis did not fall with reset");

    // a reset held over two edges raises dis on the second one
    if (hold > 2 * PERIOD) begin
      held_runs++;
      @(posedge clk);
      #1;
      if (dis !== 1'b0)
        fail($sformatf("dis rose on the first edge of a held reset (%0d cycles in, %0d ns)", cycles, offset));
      @(posedge clk);
      #1;
      if (rst_n !== 1'b0 || dis !== 1'b1)
        fail($sformatf("dis not high on the second edge of a held reset (%0d cycles in, %0d ns)", cycles, offset));
    end

    #(asserted + hold - $realtime) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    if ({hs1, hs2, ls1, ls2, dump, sink_en, busy, cv_en, pass1, pass2, ret1, ret2, dis} !== 13'b0000000000001)
      fail($sformatf("not idle with dis high three edges after release (reset %0d cycles in, %0d ns, %0d ns long, mode %b)",
                     cycles, offset, hold, voltage));
  endtask

  task automatic sweep(input int pulse_width, input int pulse_gap, input int pulse_discharge, input bit voltage);
    int length;
    int offsets[3];
    int holds[3];

    offsets = '{500, 1, 998};
    holds = '{1, 200, 2300};
    length = WARMUP_CYCLES + 1 + pulse_width + 1 + (pulse_gap < 2 ? 0 : pulse_gap - 2) + 1 +
             pulse_width + 1 + 1 + (pulse_discharge == 0 ? 1 : pulse_discharge);

    for (int cycles = 0; cycles <= length + 1; cycles++)
      foreach (offsets[i])
        foreach (holds[j])
          if (offsets[i] + holds[j] < PERIOD || holds[j] > PERIOD)
            run(pulse_width, pulse_gap, pulse_discharge, voltage, cycles, offsets[i], holds[j]);
  endtask

  initial begin
    #(1000000 * PERIOD);
    $display("FAIL: time-out, the sweep did not finish");
    $finish;
  end

  initial begin
    #20 rst_n = 1'b1;
    #80;
    sweep(3, 4, 3, 0);
    sweep(1, 0, 0, 0);
    sweep(2, 31, 1, 0);
    sweep(3, 4, 3, 1);
    sweep(1, 0, 0, 1);
    sweep(2, 31, 1, 1);

    $display("runs = %0d", runs);
    $display("held_runs = %0d", held_runs);
    $display("voltage_runs = %0d", voltage_runs);
    $display("hs_falls = %0d", hs_falls);
    $display("pass_falls = %0d", pass_falls);
    $display("least_dis_holdoff_ns = %0.1f", least_holdoff);
    $display("failures = %0d", failures);
    if (failures == 0 && runs > 0 && held_runs > 0 && voltage_runs > 0)
      $display("PASS: reset at every cycle of a pulse in both modes, dis never within 1 us of a high-side or pass opening");
    else
      $display("FAIL: %0d failures in %0d reset runs", failures, runs);
    $finish;
  end

endmodule
