`timescale 1ns/1ps

module tb_sequencer_code;

  localparam int PERIOD = 1000;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        trigger = 1'b0;
  logic        ramp = 1'b1;
  logic [5:0]  code_low = 6'd63;
  logic [5:0]  code_high = 6'd63;
  logic [6:0]  width = 7'd4;
  logic [4:0]  gap = 5'd3;
  logic [6:0]  discharge = 7'd2;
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

  int failures = 0;
  int checks = 0;

  task automatic expect_code(input string where, input int value);
    logic [62:0] lines;

    lines = '0;
    for (int k = 0; k < value; k++)
      lines[k] = 1'b1;
    checks++;
    if (code !== value || therm !== lines) begin
      failures++;
      $display("%s: code %0d, expected %0d, therm %b", where, code, value, therm);
    end else
      $display("%s: code %0d", where, code);
  endtask

  task automatic fire;
    @(posedge clk);
    #300 trigger = 1'b1;
    @(posedge clk);
    #300 trigger = 1'b0;
  endtask

  // every cathodic and anodic cycle must carry the same code
  int phase_cycles = 0;
  logic [5:0] phase_code;

  always @(negedge clk)
    if (hs1 === 1'b1 || hs2 === 1'b1) begin
      if (phase_cycles == 0)
        phase_code = code;
      else if (code !== phase_code) begin
        failures++;
        $display("%0t ns: code moved from %0d to %0d inside a pulse", $time, phase_code, code);
      end
      phase_cycles++;
    end else if (busy !== 1'b1)
      phase_cycles = 0;

  initial begin
    #(1000 * PERIOD);
    $display("FAIL: time-out, the test did not finish");
    $finish;
  end

  initial begin
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #500 expect_code("after reset", 0);

    // first pulse after reset at full scale
    fire();
    @(posedge sink_en);
    #1 expect_code("first pulse, warm-up", 63);
    @(posedge hs2);
    #1 expect_code("first pulse, cathodic", 63);
    @(posedge hs1);
    #1 expect_code("first pulse, anodic", 63);
    @(negedge busy);
    #500 expect_code("after the first pulse, ramp up held at code_high", 63);

    // code_high lowered below the code takes effect at the next trigger
    code_high = 6'd10;
    code_low = 6'd0;
    repeat (3) @(posedge clk);
    #500 expect_code("idle after code_high fell to 10", 63);
    fire();
    @(posedge sink_en);
    #1 expect_code("second pulse, warm-up", 10);
    @(posedge hs2);
    #1 expect_code("second pulse, cathodic", 10);
    @(posedge hs1);
    #1 expect_code("second pulse, anodic", 10);
    @(negedge busy);
    #500 expect_code("after the second pulse", 10);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS: full scale after reset, lowered code_high taken at the next trigger");
    else
      $display("FAIL: %0d of %0d code checks failed", failures, checks);
    $finish;
  end

endmodule
