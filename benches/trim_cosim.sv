// Trim search with one input and one output vector, as ngspice's d_cosim wants them.
`timescale 1ns / 1ps

module trim_cosim #(
    parameter bit PHASE_KEEP = 1'b1,
    parameter bit GAIN_KEEP  = 1'b1
) (
    input  logic [15:0] pins,   // clk rst_n cal_en cmp phase_code[5:0] gain_code[5:0]
    output logic [29:0] drives  // phase_dac gain_dac cal_phase cal_gain cal_done sel az az_theta az_delta strobe
);

  logic [5:0] phase_dac, gain_dac, cal_phase, cal_gain;
  logic cal_done, sel, az, az_theta, az_delta, strobe;

  trim_sar #(
      .PHASE_KEEP(PHASE_KEEP),
      .GAIN_KEEP (GAIN_KEEP)
  ) search (
      .clk(pins[15]),
      .rst_n(pins[14]),
      .cal_en(pins[13]),
      .cmp(pins[12]),
      .phase_code(pins[11:6]),
      .gain_code(pins[5:0]),
      .phase_dac,
      .gain_dac,
      .cal_phase,
      .cal_gain,
      .cal_done,
      .sel,
      .az,
      .az_theta,
      .az_delta,
      .strobe
  );

  assign drives = {phase_dac, gain_dac, cal_phase, cal_gain, cal_done, sel, az, az_theta, az_delta, strobe};

  // PROGRESS
  // The counter counts from 0 in calibration cycle 1, moves at every rising edge while calibrating
  // and stops one cycle after cal_done. The delay of zero lets every register of the edge take its
  // value first. Each line starts with a newline, because ngspice ends its own "Reference value"
  // status lines with a bare carriage return, and is flushed, because ngspice's output to a file is
  // buffered.
  logic [5:0] cycle_shown, done_cycle;
  logic done_shown = 1'b0;
  assign cycle_shown = 6'(search.cycle) + 6'd1;
  assign done_cycle  = 6'(search.Done / 2 + 1);

  always @(search.cycle or search.active) begin
    #0;
    if (search.active && cycle_shown <= done_cycle)
      $display("\nprogress: cycle %0d of %0d, phase code %0d, gain code %0d", cycle_shown, done_cycle, phase_dac, gain_dac);
    if (cal_done && !done_shown)
      $display("\nprogress: cal_done at %.4f us, phase code %0d, gain code %0d", $realtime / 1000.0, cal_phase, cal_gain);
    done_shown = cal_done;
    $fflush;
  end

endmodule
