`timescale 1ns/1ps

module tb_sequencer_reset;

  localparam int PERIOD = 1000;
  localparam int OUTPUT_BITS = 82;
  localparam int REGISTER_BITS = 44;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        trigger = 1'b0;
  logic        ramp = 1'b1;
  logic [5:0]  code_low = 6'd0;
  logic [5:0]  code_high = 6'd63;
  logic [6:0]  width = 7'd6;
  logic [4:0]  gap = 5'd4;
  logic [6:0]  discharge = 7'd3;
  logic        mode = 1'b0;
  wire  [62:0] therm;
  wire         sink_en, dump, hs1, hs2, ls1, ls2, dis, busy;
  wire         cv_en, pass1, pass2, ret1, ret2;
  wire  [5:0]  code;

  wistim_sequencer dut (
    .clk(clk), .rst_n(rst_n), .trigger(trigger), .ramp(ramp),
    .code_low(code_low), .code_high(code_high),
    .width(width), .gap(gap), .discharge(discharge), .mode(mode),
    .therm(therm), .sink_en(sink_en), .dump(dump),
    .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .dis(dis),
    .cv_en(cv_en), .pass1(pass1), .pass2(pass2), .ret1(ret1), .ret2(ret2),
    .code(code), .busy(busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  wire [OUTPUT_BITS-1:0] outputs = {cv_en, pass1, pass2, ret1, ret2, sink_en, dump, hs1, hs2, ls1, ls2, dis, busy,
                                    code, therm};

  // Internal state is checked too, because a register that keeps its value through
  // reset can come out known (case default, clock gate) and never show on a pin.
  wire [REGISTER_BITS-1:0] registers = {dut.step, dut.count, dut.width_copy, dut.interphase_copy,
                                        dut.discharge_copy, dut.mode_copy, dut.code, dut.trigger_sync,
                                        dut.reset_held, dut.reset_fresh, dut.reset_done,
                                        dut.clock_gate.enable_latched};

  // reset_held counts the first edge of a reset, so no reset sets it: rst_n clears it only
  // while high. After a reset from power-up it is judged from that edge on.
  localparam logic [REGISTER_BITS-1:0] RESET_HELD_BIT = REGISTER_BITS'(1) << 3;

  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic [REGISTER_BITS-1:0] ever_unknown_register = '0;
  int checks = 0;
  int not_idle = 0;
  int missed = 0;

  // A switch line that should close in the pulse, watched on each clock edge with a limit, so a
  // broken sequence is counted and the test goes on.
  wire [5:0] lines = {hs1, hs2, pass1, pass2, ret1, ret2};
  localparam int HS1 = 5, HS2 = 4, PASS1 = 3, PASS2 = 2, RET1 = 1, RET2 = 0;

  task automatic wait_closed(input int line, input string where);
    int cycles;

    cycles = 0;
    while (lines[line] !== 1'b1) begin
      if (cycles == 40) begin
        missed++;
        $display("%s: the line never closed", where);
        return;
      end
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  task automatic check(input string where, input bit with_reset_held = 1'b1);
    logic [REGISTER_BITS-1:0] register_mask;
    logic [OUTPUT_BITS-1:0] unknown;
    logic [REGISTER_BITS-1:0] unknown_register;

    register_mask = with_reset_held ? '1 : ~RESET_HELD_BIT;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    for (int i = 0; i < REGISTER_BITS; i++)
      unknown_register[i] = register_mask[i] && registers[i] !== 1'b0 && registers[i] !== 1'b1;

    checks++;
    ever_unknown |= unknown;
    ever_unknown_register |= unknown_register;
    if (unknown != 0 || unknown_register != 0)
      $display("%s: %0d unknown output bits %b, %0d unknown register bits %b", where,
               $countones(unknown), outputs, $countones(unknown_register), registers);
    else if (with_reset_held)
      $display("%s: all outputs and registers known", where);
    else
      $display("%s: all outputs and every register but reset_held known", where);
  endtask

  task automatic check_idle(input string where);
    check(where);
    if ({cv_en, pass1, pass2, ret1, ret2, sink_en, dump, hs1, hs2, ls1, ls2, dis, busy} !== 13'b0000000000010) begin
      not_idle++;
      $display("%s: not idle with dis high, cv_en %b pass1 %b pass2 %b ret1 %b ret2 %b sink_en %b dump %b hs1 %b hs2 %b ls1 %b ls2 %b dis %b busy %b",
               where, cv_en, pass1, pass2, ret1, ret2, sink_en, dump, hs1, hs2, ls1, ls2, dis, busy);
    end
  endtask

  task automatic two_edges;
    repeat (2) @(posedge clk);
    #1;
  endtask

  task automatic unknown_inputs;
    trigger = 1'bx;
    ramp = 1'bx;
    code_low = 'x;
    code_high = 'x;
    width = 'x;
    gap = 'z;
    discharge = 'x;
    mode = 1'bx;
  endtask

  task automatic known_inputs;
    trigger = 1'b0;
    ramp = 1'b1;
    code_low = 6'd0;
    code_high = 6'd63;
    width = 7'd6;
    gap = 5'd4;
    discharge = 7'd3;
    mode = 1'b0;
  endtask

  initial begin
    #(100 * PERIOD);
    $display("FAIL: time-out, the test did not finish");
    $finish;
  end

  initial begin
    int unknown_outputs, unknown_registers;

    // power-up in reset with every register unknown
    #50 $display("before reset: %0d output bits unknown, as expected", $countbits(outputs, 1'bx, 1'bz));
    #50 rst_n = 1'b0;
    #0.001 check("power-up, right after reset", 1'b0);
    two_edges();
    check("power-up, two edges into reset");
    #300 rst_n = 1'b1;
    two_edges();
    check_idle("power-up, two edges after release");

    // unknown inputs held through reset
    #200 unknown_inputs();
    rst_n = 1'b0;
    #0.001 check("unknown inputs, right after reset");
    two_edges();
    check("unknown inputs, two edges into reset");
    #200 known_inputs();
    #100 rst_n = 1'b1;
    two_edges();
    check_idle("unknown inputs, two edges after release");

    // reset in the middle of the cathodic phase
    @(posedge clk);
    #300 trigger = 1'b1;
    wait_closed(HS2, "cathodic");
    repeat (2) @(posedge clk);
    #400 rst_n = 1'b0;
    #0.001 check("cathodic, right after reset");
    trigger = 1'b0;
    two_edges();
    check("cathodic, two edges into reset");
    #200 rst_n = 1'b1;
    two_edges();
    check_idle("cathodic, two edges after release");

    // reset in the anodic phase, released before the first edge
    @(posedge clk);
    #300 trigger = 1'b1;
    wait_closed(HS1, "anodic");
    #300 trigger = 1'b0;
    @(posedge clk);
    #100 rst_n = 1'b0;
    #0.001 check("anodic, right after reset");
    #500 rst_n = 1'b1;
    two_edges();
    check_idle("anodic, two edges after release");

    // voltage mode: reset in the cathodic phase with pass2 and ret1 closed
    mode = 1'b1;
    @(posedge clk);
    #300 trigger = 1'b1;
    wait_closed(RET1, "voltage cathodic");
    @(posedge clk);
    #400 rst_n = 1'b0;
    #0.001 check("voltage cathodic, right after reset");
    trigger = 1'b0;
    two_edges();
    check("voltage cathodic, two edges into reset");
    #200 rst_n = 1'b1;
    two_edges();
    check_idle("voltage cathodic, two edges after release");

    // voltage mode: reset in the anodic pre-close with pass1 alone closed, mode pin unknown in reset
    @(posedge clk);
    #300 trigger = 1'b1;
    wait_closed(PASS1, "voltage anodic pre-close");
    #300 trigger = 1'b0;
    #100 rst_n = 1'b0;
    mode = 1'bx;
    #0.001 check("voltage anodic pre-close, right after reset");
    two_edges();
    check("voltage anodic pre-close, two edges into reset");
    #200 mode = 1'b1;
    #100 rst_n = 1'b1;
    two_edges();
    check_idle("voltage anodic pre-close, two edges after release");

    unknown_outputs = $countones(ever_unknown);
    unknown_registers = $countones(ever_unknown_register);

    $display("checks = %0d", checks);
    $display("unknown_registers = %0d", unknown_registers);
    $display("not_idle = %0d", not_idle);
    $display("missed = %0d", missed);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs == 0 && unknown_registers == 0 && not_idle == 0 && missed == 0)
      $display("PASS: no unknown output or register after reset, idle after release");
    else
      $display("FAIL: %0d output bits and %0d register bits unknown after reset, %0d times not idle after release, %0d switch lines never closed",
               unknown_outputs, unknown_registers, not_idle, missed);
    $finish;
  end

endmodule
