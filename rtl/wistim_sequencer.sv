// Phase sequencer and amplitude ramp of one wistim stimulator channel.

`timescale 1ns/1ps

module wistim_sequencer #(
  parameter int unsigned WARMUP_CYCLES = 2  // 1 to 128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trigger,
  input  logic        ramp,
  input  logic [5:0]  code_low,
  input  logic [5:0]  code_high,
  input  logic [6:0]  width,
  input  logic [4:0]  gap,
  input  logic [6:0]  discharge,
  input  logic        mode,      // 0 current, 1 voltage
  output logic [62:0] therm,
  output logic        sink_en,
  output logic        dump,
  output logic        hs1,
  output logic        hs2,
  output logic        ls1,
  output logic        ls2,
  output logic        dis,
  output logic        cv_en,
  output logic        pass1,
  output logic        pass2,
  output logic        ret1,
  output logic        ret2,
  output logic [5:0]  code,
  output logic        busy
);

  typedef enum logic [3:0] {
    IDLE,
    WARMUP,
    PRECLOSE_CATHODIC,
    CATHODIC,
    RELEASE_CATHODIC,
    INTERPHASE,
    PRECLOSE_ANODIC,
    ANODIC,
    RELEASE_ANODIC,
    RESIDUAL,
    DISCHARGE
  } step_t;

  typedef enum logic [1:0] {KEEP, UP, DOWN} ramp_step_t;

  localparam logic [6:0] WARMUP_LAST = 7'(WARMUP_CYCLES - 1);

  step_t      step, step_next;
  logic [6:0] count, count_next;
  logic [6:0] width_copy;
  logic [4:0] interphase_copy;   // gap minus 2, floored at 0
  logic [6:0] discharge_copy;    // at least 1
  logic       mode_copy;
  logic       voltage;           // mode of the pulse that step_next belongs to
  logic [5:0] current_controls;  // {sink_en, dump, ls1, hs2, ls2, hs1}
  logic [4:0] voltage_controls;  // {cv_en, pass2, ret1, pass1, ret2}
  logic [2:0] trigger_sync;
  logic       reset_held;        // rst_n was low on a clock edge
  logic       reset_fresh;       // set by the fall of rst_n, cleared by reset_held
  logic       reset_fresh_n;     // low from reset until its first edge
  logic       reset_done;
  logic       trigger_rise;
  logic       start;
  logic       gated_clk;
  ramp_step_t ramp_step;

  // TRIGGER SYNCHRONISER AND EDGE DETECT
  // The chain resets to ones, so a trigger held high through reset gives no pulse.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      trigger_sync <= 3'b111;
    else
      trigger_sync <= {trigger_sync[1:0], trigger};

  // A trigger with width 0 is dropped, so busy stays low and the code keeps its value.
  assign trigger_rise = trigger_sync[1] & ~trigger_sync[2];
  assign start = trigger_rise && step == IDLE && width != 7'd0;

  // CLOCK GATE
  wistim_clock_gate clock_gate (
    .clk      (clk),
    .enable   (trigger_rise || step != IDLE),
    .gated_clk(gated_clk)
  );

  // STEP SEQUENCE
  always_comb begin
    step_next  = step;
    count_next = count - 7'd1;

    case (step)
      IDLE: begin
        count_next = count;
        if (start) begin
          step_next  = WARMUP;
          count_next = WARMUP_LAST;
        end
      end

      WARMUP:
        if (count == 7'd0) begin
          step_next  = PRECLOSE_CATHODIC;
          count_next = 7'd0;
        end

      PRECLOSE_CATHODIC: begin
        step_next  = CATHODIC;
        count_next = width_copy - 7'd1;
      end

      CATHODIC:
        if (count == 7'd0) begin
          step_next  = RELEASE_CATHODIC;
          count_next = 7'd0;
        end

      RELEASE_CATHODIC:
        if (interphase_copy == 5'd0) begin
          step_next  = PRECLOSE_ANODIC;
          count_next = 7'd0;
        end else begin
          step_next  = INTERPHASE;
          count_next = {2'b00, interphase_copy} - 7'd1;
        end

      INTERPHASE:
        if (count == 7'd0) begin
          step_next  = PRECLOSE_ANODIC;
          count_next = 7'd0;
        end

      PRECLOSE_ANODIC: begin
        step_next  = ANODIC;
        count_next = width_copy - 7'd1;
      end

      ANODIC:
        if (count == 7'd0) begin
          step_next  = RELEASE_ANODIC;
          count_next = 7'd0;
        end

      RELEASE_ANODIC: begin
        step_next  = RESIDUAL;
        count_next = 7'd0;
      end

      RESIDUAL: begin
        step_next  = DISCHARGE;
        count_next = discharge_copy - 7'd1;
      end

      DISCHARGE:
        if (count == 7'd0) begin
          step_next  = IDLE;
          count_next = 7'd0;
        end

      default: begin
        step_next  = IDLE;
        count_next = 7'd0;
      end
    endcase
  end

  // RAMP DECISION
  // A code left outside the limits by a limit moved during the pulse is kept,
  // and the clamp at the next trigger brings it back.
  always_comb
    if (ramp && code < code_high)
      ramp_step = UP;
    else if (!ramp && code > code_low)
      ramp_step = DOWN;
    else
      ramp_step = KEEP;

  // GATED REGISTERS
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      step            <= IDLE;
      count           <= 7'd0;
      width_copy      <= 7'd0;
      interphase_copy <= 5'd0;
      discharge_copy  <= 7'd1;
      mode_copy       <= 1'b0;
      code            <= 6'd0;
    end else begin
      step  <= step_next;
      count <= count_next;

      if (start) begin
        width_copy      <= width;
        interphase_copy <= gap > 5'd2 ? gap - 5'd2 : 5'd0;
        discharge_copy  <= discharge != 7'd0 ? discharge : 7'd1;
        mode_copy       <= mode;

        if (code_low > code_high)
          code <= code_high;
        else if (code < code_low)
          code <= code_low;
        else if (code > code_high)
          code <= code_high;
      end else if (step == DISCHARGE && step_next == IDLE) begin
        case (ramp_step)
          UP:      code <= code + 6'd1;
          DOWN:    code <= code - 6'd1;
          KEEP:    code <= code;
        endcase
      end
    end

  // CHANNEL CONTROLS
  // Registered from the next step, so each control is one flop output and never glitches.
  // The mode is taken from the pin on the accepting edge and from its copy after it.
  // Current mode pre-closes the low side; voltage mode closes the pass device one cycle
  // before its return switch and opens it one cycle before the return.
  assign voltage = start ? mode : mode_copy;

  always_comb
    case (step_next)
      WARMUP:            current_controls = 6'b110000;
      PRECLOSE_CATHODIC: current_controls = 6'b111000;
      CATHODIC:          current_controls = 6'b101100;
      RELEASE_CATHODIC:  current_controls = 6'b111000;
      INTERPHASE:        current_controls = 6'b100000;
      PRECLOSE_ANODIC:   current_controls = 6'b110010;
      ANODIC:            current_controls = 6'b100011;
      RELEASE_ANODIC:    current_controls = 6'b110010;
      RESIDUAL:          current_controls = 6'b110000;
      default:           current_controls = 6'b000000;
    endcase

  always_comb
    case (step_next)
      WARMUP:            voltage_controls = 5'b10000;
      PRECLOSE_CATHODIC: voltage_controls = 5'b11000;
      CATHODIC:          voltage_controls = 5'b11100;
      RELEASE_CATHODIC:  voltage_controls = 5'b10100;
      INTERPHASE:        voltage_controls = 5'b10000;
      PRECLOSE_ANODIC:   voltage_controls = 5'b10010;
      ANODIC:            voltage_controls = 5'b10011;
      RELEASE_ANODIC:    voltage_controls = 5'b10001;
      RESIDUAL:          voltage_controls = 5'b10000;
      default:           voltage_controls = 5'b00000;
    endcase

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      {sink_en, dump, ls1, hs2, ls2, hs1} <= 6'b0;
      {cv_en, pass2, ret1, pass1, ret2} <= 5'b0;
      busy <= 1'b0;
    end else begin
      busy <= step_next != IDLE;
      {sink_en, dump, ls1, hs2, ls2, hs1} <= voltage ? 6'b0 : current_controls;
      {cv_en, pass2, ret1, pass1, ret2} <= voltage ? voltage_controls : 5'b0;
    end

  // DISCHARGE SWITCH
  // dis and its hold-off flops run on the free clock, because the gate is closed in reset.
  // Reset clears dis at once. A reset held over two edges raises dis on the second one,
  // at least 1 us after the high-side switches opened. reset_held marks the first edge
  // of a reset and is cleared while rst_n is high. After a shorter reset, reset_done
  // raises dis two edges after the release.
  always_ff @(posedge clk or posedge rst_n)
    if (rst_n)
      reset_held <= 1'b0;
    else
      reset_held <= 1'b1;

  // The fall of rst_n sets reset_fresh, which clears dis and reset_done until the first edge.
  // A fall follows rst_n high, which holds reset_held at 0, so no earlier state can stop it.
  // Icarus takes rst_n's step from unknown to 0 as a fall and sets it with reset_held unknown.
  always_ff @(negedge rst_n or posedge reset_held)
    if (reset_held)
      reset_fresh <= 1'b0;
    else
      reset_fresh <= 1'b1;

  assign reset_fresh_n = rst_n | ~reset_fresh;

  always_ff @(posedge clk or negedge reset_fresh_n)
    if (!reset_fresh_n)
      reset_done <= 1'b0;
    else
      reset_done <= 1'b1;

  always_ff @(posedge clk or negedge reset_fresh_n)
    if (!reset_fresh_n)
      dis <= 1'b0;
    else
      dis <= (reset_held || reset_done) && (step_next == IDLE || step_next == DISCHARGE);

  // THERMOMETER DECODE
  for (genvar k = 0; k < 63; k++) begin : decode
    assign therm[k] = code > 6'(k);
  end

endmodule


// CLOCK GATE
module wistim_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  // the kit's integrated gate, so the tree builder and the timer see a clock gate
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched <= enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
