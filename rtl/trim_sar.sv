// Successive-approximation search of the I/Q phase code, then the gain code, one bit every 1.5 clock cycles.
`timescale 1ns / 1ps

module trim_sar #(
    parameter bit PHASE_KEEP = 1'b1,  // comparator answer that keeps a trial phase bit
    parameter bit GAIN_KEEP  = 1'b1   // comparator answer that keeps a trial gain bit
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    input  logic [5:0] phase_code,  // static trim pins
    input  logic [5:0] gain_code,
    output logic [5:0] phase_dac,
    output logic [5:0] gain_dac,
    output logic [5:0] cal_phase,
    output logic [5:0] cal_gain,
    output logic       cal_done,
    output logic       sel,         // 0 theta, 1 Delta
    output logic       az,          // comparator auto-zero
    output logic       az_theta,    // theta multiplier x-port short
    output logic       az_delta,    // Delta multiplier x-port short
    output logic       strobe       // comparator clock
);

  // STEP PLAN
  // A step is half a clock cycle: step 2c is the rising edge that starts cycle c of the counter and
  // step 2c + 1 the falling edge inside it. Counter cycle 0 is calibration cycle 1, one cycle after
  // the first edge that sees cal_en, because of the synchroniser. A bit tried at step n is strobed at
  // n + 2 after 500 ns of settling and decided at n + 3, where the next bit is tried. The auto-zero
  // and sel steps must stay even, because those controls change on rising edges.
  // Figures from the schematic at ss_hot: the error-path bench gives a t63 of 127 ns and leaves
  // 0.004 degree of a 1 degree step after 500 ns. A whole-chain run with cal_en at 0.3 us had the
  // multiplier outputs at their level 0.3 us after cal_en and the b-node common mode within 0.1 mV
  // of its final value 1 us after it, so the first auto-zero ends on a settled path.
  localparam int ZeroTheta  = 2;               // power-up, 1 us or more after cal_en
  localparam int PhaseFirst = ZeroTheta + 4;   // 1 us of auto-zero, 7.9 t63
  localparam int ZeroDelta  = PhaseFirst + 18;
  localparam int GainFirst  = ZeroDelta + 4;   // 1 us of auto-zero, 7.9 t63
  localparam int Done       = GainFirst + 18;  // last gain decision, start of calibration cycle 24
  localparam int LastCycle  = Done / 2 + 1;    // the count stops past Done, so no step comes twice

  logic [1:0] cal_sync;
  logic       active;
  logic [4:0] cycle, next_cycle;
  logic [5:0] rise_step, fall_step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_sync <= 2'b00;
    else cal_sync <= {cal_sync[0], cal_en};
  end
  assign active = cal_sync[1];

  assign next_cycle = !active ? 5'd0 : cycle == 5'(LastCycle) ? cycle : cycle + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= '0;
    else cycle <= next_cycle;
  end

  assign rise_step = {next_cycle, 1'b0};  // step that a rising edge starts
  assign fall_step = {cycle, 1'b1};       // step of the falling edge

  // BIT SCHEDULE
  function automatic logic [5:0] tried_at(input logic [5:0] step, input int first);
    for (int n = 0; n < 6; n++) if (int'(step) == first + 3 * n) return 6'b100000 >> n;
    return '0;
  endfunction

  function automatic logic [5:0] decided_at(input logic [5:0] step, input int first);
    for (int n = 0; n < 6; n++) if (int'(step) == first + 3 * n + 3) return 6'b100000 >> n;
    return '0;
  endfunction

  function automatic logic strobed_at(input logic [5:0] step);
    for (int n = 0; n < 6; n++) if (int'(step) == PhaseFirst + 3 * n + 2 || int'(step) == GainFirst + 3 * n + 2) return 1'b1;
    return 1'b0;
  endfunction

  // SEARCH REGISTERS
  // Trials and decisions of one bit fall on opposite edges, so each edge has its own set. Bit 5
  // needs no trial register, because the DACs take code 32 as soon as cal_en rises.
  logic [5:0] phase_tried_rise, phase_tried_fall, phase_dropped_rise, phase_dropped_fall;
  logic [5:0] gain_tried_rise, gain_tried_fall, gain_dropped_rise, gain_dropped_fall;
  logic       phase_drop, gain_drop;

  assign phase_drop = cmp != PHASE_KEEP;
  assign gain_drop  = cmp != GAIN_KEEP;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_tried_rise   <= '0;
      phase_dropped_rise <= '0;
      gain_tried_rise    <= '0;
      gain_dropped_rise  <= '0;
    end else if (!active) begin
      phase_tried_rise   <= '0;
      phase_dropped_rise <= '0;
      gain_tried_rise    <= '0;
      gain_dropped_rise  <= '0;
    end else begin
      phase_tried_rise   <= phase_tried_rise | tried_at(rise_step, PhaseFirst);
      phase_dropped_rise <= phase_dropped_rise | (decided_at(rise_step, PhaseFirst) & {6{phase_drop}});
      gain_tried_rise    <= gain_tried_rise | tried_at(rise_step, GainFirst);
      gain_dropped_rise  <= gain_dropped_rise | (decided_at(rise_step, GainFirst) & {6{gain_drop}});
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_tried_fall   <= '0;
      phase_dropped_fall <= '0;
      gain_tried_fall    <= '0;
      gain_dropped_fall  <= '0;
    end else if (!active) begin
      phase_tried_fall   <= '0;
      phase_dropped_fall <= '0;
      gain_tried_fall    <= '0;
      gain_dropped_fall  <= '0;
    end else begin
      phase_tried_fall   <= phase_tried_fall | tried_at(fall_step, PhaseFirst);
      phase_dropped_fall <= phase_dropped_fall | (decided_at(fall_step, PhaseFirst) & {6{phase_drop}});
      gain_tried_fall    <= gain_tried_fall | tried_at(fall_step, GainFirst);
      gain_dropped_fall  <= gain_dropped_fall | (decided_at(fall_step, GainFirst) & {6{gain_drop}});
    end
  end

  // CODES
  logic [5:0] phase_search, gain_search, gain_last;
  assign phase_search = (6'b100000 | phase_tried_rise | phase_tried_fall) & ~(phase_dropped_rise | phase_dropped_fall);
  assign gain_search  = (6'b100000 | gain_tried_rise | gain_tried_fall) & ~(gain_dropped_rise | gain_dropped_fall);

  assign phase_dac = cal_en ? phase_search : phase_code;
  assign gain_dac  = cal_en ? gain_search : gain_code;

  // The last gain decision goes straight into cal_gain at step Done.
  assign gain_last = gain_search & ~(decided_at(6'(Done), GainFirst) & {6{gain_drop}});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_phase <= 6'd32;
      cal_gain  <= 6'd32;
      cal_done  <= 1'b0;
    end else if (!active) begin
      cal_done <= 1'b0;
    end else if (int'(rise_step) == Done && !cal_done) begin
      cal_phase <= phase_search;
      cal_gain  <= gain_last;
      cal_done  <= 1'b1;
    end
  end

  // STROBE
  // Each enable is registered on the edge before its half-cycle, so neither AND term can glitch.
  logic strobe_rise, strobe_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_rise <= 1'b0;
    else strobe_rise <= active && strobed_at(fall_step + 6'd1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_fall <= 1'b0;
    else strobe_fall <= active && strobed_at(rise_step + 6'd1);
  end

  assign strobe = (clk & strobe_rise) | (~clk & strobe_fall);

  // CONTROLS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel      <= 1'b0;
      az       <= 1'b0;
      az_theta <= 1'b0;
      az_delta <= 1'b0;
    end else begin
      az_theta <= active && int'(rise_step) >= ZeroTheta && int'(rise_step) < PhaseFirst;
      az_delta <= active && int'(rise_step) >= ZeroDelta && int'(rise_step) < GainFirst;
      az       <= active && (int'(rise_step) >= ZeroTheta && int'(rise_step) < PhaseFirst
                             || int'(rise_step) >= ZeroDelta && int'(rise_step) < GainFirst);
      sel      <= active && int'(rise_step) >= ZeroDelta;
    end
  end

endmodule
