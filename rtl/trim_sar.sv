// Successive-approximation search of the I/Q phase code, then the gain code, one pass each.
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

  // CYCLE PLAN
  // The count starts one cycle after the first edge that sees cal_en, because of the synchroniser,
  // so cycle 0 here is cycle 1 of the calibration and cal_done rises at the start of cycle 32.
  localparam int ZeroPhase = 3;  // two cycles of auto-zero on theta
  localparam int PhaseBits = 5;  // twelve cycles, two a bit
  localparam int ZeroGain = 17;  // two cycles of auto-zero on Delta
  localparam int GainBits = 19;  // twelve cycles, two a bit
  localparam int Finish = 31;

  logic [1:0] cal_sync;
  logic       active;
  logic [4:0] cycle;
  logic [5:0] phase_keep;
  logic [5:0] gain_keep;
  logic       strobe_en;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_sync <= 2'b00;
    else cal_sync <= {cal_sync[0], cal_en};
  end
  assign active = cal_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= '0;
    else if (!active) cycle <= '0;
    else if (cycle != 5'(Finish)) cycle <= cycle + 5'd1;
  end

  // BIT SCHEDULE
  function automatic logic is_trial(input logic [4:0] at, input int first);
    return int'(at) >= first && int'(at) < first + 12 && (int'(at) - first) % 2 == 0;
  endfunction

  function automatic logic is_strobe(input logic [4:0] at, input int first);
    return int'(at) >= first && int'(at) < first + 12 && (int'(at) - first) % 2 == 1;
  endfunction

  function automatic logic [2:0] bit_of(input logic [4:0] at, input int first);
    return 3'(5 - (int'(at) - first) / 2);
  endfunction

  function automatic logic [5:0] started(input logic [4:0] at, input int first);
    logic [5:0] mask;
    mask = 6'b100000;
    for (int k = 0; k < 5; k++) if (int'(at) >= first + 2 * (5 - k)) mask[k] = 1'b1;
    return mask;
  endfunction

  logic phase_strobe_cycle, gain_strobe_cycle, trial_cycle;
  assign phase_strobe_cycle = active && is_strobe(cycle, PhaseBits);
  assign gain_strobe_cycle  = active && is_strobe(cycle, GainBits);
  assign trial_cycle        = active && (is_trial(cycle, PhaseBits) || is_trial(cycle, GainBits));

  // DECISIONS
  // Taken at the falling edge of the strobe cycle, 250 ns after the strobe, when the latch has long
  // settled; the next trial at the rising edge then already holds it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_keep <= '1;
      gain_keep  <= '1;
    end else if (!active) begin
      phase_keep <= '1;
      gain_keep  <= '1;
    end else begin
      if (phase_strobe_cycle && cmp != PHASE_KEEP) phase_keep[bit_of(cycle, PhaseBits)] <= 1'b0;
      if (gain_strobe_cycle && cmp != GAIN_KEEP) gain_keep[bit_of(cycle, GainBits)] <= 1'b0;
    end
  end

  // STROBE
  // Enabled on the falling edge inside the trial cycle, so clk & strobe_en cannot glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_en <= 1'b0;
    else strobe_en <= trial_cycle;
  end
  assign strobe = clk & strobe_en;

  // CODES
  logic [5:0] phase_search, gain_search;
  assign phase_search = started(cycle, PhaseBits) & phase_keep;
  assign gain_search  = started(cycle, GainBits) & gain_keep;

  assign phase_dac = cal_en ? phase_search : phase_code;
  assign gain_dac  = cal_en ? gain_search : gain_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_phase <= 6'd32;
      cal_gain  <= 6'd32;
      cal_done  <= 1'b0;
    end else if (!active) begin
      cal_done <= 1'b0;
    end else if (cycle == 5'(Finish - 1) && !cal_done) begin
      cal_phase <= phase_search;
      cal_gain  <= gain_search;
      cal_done  <= 1'b1;
    end
  end

  // CONTROLS
  // Registered from the cycle about to start, so they change cleanly at the rising edge.
  logic [4:0] next_cycle;
  assign next_cycle = !active ? 5'd0 : cycle == 5'(Finish) ? cycle : cycle + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel      <= 1'b0;
      az       <= 1'b0;
      az_theta <= 1'b0;
      az_delta <= 1'b0;
    end else begin
      az_theta <= active && (int'(next_cycle) == ZeroPhase || int'(next_cycle) == ZeroPhase + 1);
      az_delta <= active && (int'(next_cycle) == ZeroGain || int'(next_cycle) == ZeroGain + 1);
      az       <= active && (int'(next_cycle) == ZeroPhase || int'(next_cycle) == ZeroPhase + 1
                             || int'(next_cycle) == ZeroGain || int'(next_cycle) == ZeroGain + 1);
      sel      <= active && int'(next_cycle) >= ZeroGain;
    end
  end

endmodule
