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

endmodule
