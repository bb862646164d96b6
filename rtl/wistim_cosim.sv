// Sequencer with packed ports, for d_cosim in ngspice.

`timescale 1ns/1ps

// The Icarus shim of d_cosim moves each port as one 32-bit word, and a wider
// port hangs the run, so the signals are packed into ports of at most 32 bits.
// d_cosim lists the ports in the order declared, each most significant bit
// first. The node columns give the position in the d_cosim node lists,
// counted from 0 at the first node.
//
// | input node | port bit         | signal         |
// |------------|------------------|----------------|
// | 0          | control[3]       | clk            |
// | 1          | control[2]       | rst_n          |
// | 2          | control[1]       | trigger        |
// | 3          | control[0]       | ramp           |
// | 4 to 9     | settings[30:25]  | code_low[5:0]  |
// | 10 to 15   | settings[24:19]  | code_high[5:0] |
// | 16 to 22   | settings[18:12]  | width[6:0]     |
// | 23 to 27   | settings[11:7]   | gap[4:0]       |
// | 28 to 34   | settings[6:0]    | discharge[6:0] |
// | 35         | options[0]       | mode           |
//
// | output node | port bit          | signal        |
// |-------------|-------------------|---------------|
// | 0           | status[13]        | sink_en       |
// | 1           | status[12]        | dump          |
// | 2           | status[11]        | hs1           |
// | 3           | status[10]        | hs2           |
// | 4           | status[9]         | ls1           |
// | 5           | status[8]         | ls2           |
// | 6           | status[7]         | dis           |
// | 7           | status[6]         | busy          |
// | 8 to 13     | status[5:0]       | code[5:0]     |
// | 14 to 44    | therm_upper[30:0] | therm[62:32]  |
// | 45 to 76    | therm_lower[31:0] | therm[31:0]   |
// | 77          | voltage[4]        | cv_en         |
// | 78          | voltage[3]        | pass1         |
// | 79          | voltage[2]        | pass2         |
// | 80          | voltage[1]        | ret1          |
// | 81          | voltage[0]        | ret2          |
//
// The mode input and the voltage-mode outputs come last, so the nodes of the
// earlier ports keep their positions.

module wistim_cosim (
  input  logic [3:0]  control,
  input  logic [30:0] settings,
  input  logic [0:0]  options,
  output logic [13:0] status,
  output logic [30:0] therm_upper,
  output logic [31:0] therm_lower,
  output logic [4:0]  voltage
);

  logic dis;

  wistim_sequencer sequencer (
    .clk      (control[3]),
    .rst_n    (control[2]),
    .trigger  (control[1]),
    .ramp     (control[0]),
    .code_low (settings[30:25]),
    .code_high(settings[24:19]),
    .width    (settings[18:12]),
    .gap      (settings[11:7]),
    .discharge(settings[6:0]),
    .mode     (options[0]),
    .therm    ({therm_upper, therm_lower}),
    .sink_en  (status[13]),
    .dump     (status[12]),
    .hs1      (status[11]),
    .hs2      (status[10]),
    .ls1      (status[9]),
    .ls2      (status[8]),
    .dis      (dis),
    .cv_en    (voltage[4]),
    .pass1    (voltage[3]),
    .pass2    (voltage[2]),
    .ret1     (voltage[1]),
    .ret2     (voltage[0]),
    .busy     (status[6]),
    .code     (status[5:0])
  );

  // Where rst_n is low from the first instant, with no fall, the hold-off flops start
  // unknown and dis can stay unknown up to the second clock edge. It is passed on low,
  // as after a fall, because the output bridge would drive an unknown at half the supply.
  assign status[7] = dis === 1'b1;

endmodule
