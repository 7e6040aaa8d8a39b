// Self-checking testbench of the trim search against comparators that answer X for 5 ns after each strobe.
`timescale 1ns / 1ps

module tb_trim_sar;

  localparam time Period = 500ns;  // 2 MHz trim clock

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_en = 1'b0;
  logic [5:0] phase_code = 6'd0;
  logic [5:0] gain_code = 6'd0;
  int phase_target = 0;
  int gain_target = 0;
  int failures = 0;
  int reset_unknowns = 0;

  always #(Period / 2) clk = ~clk;

  // DEVICES UNDER TEST
  // Both senses of the comparator: kept on 1 and kept on 0.
  logic [5:0] phase_dac[2], gain_dac[2], cal_phase[2], cal_gain[2];
  logic cal_done[2], sel[2], az[2], az_theta[2], az_delta[2], strobe[2];
  logic cmp[2];

  trim_sar #(.PHASE_KEEP(1'b1), .GAIN_KEEP(1'b1)) keep_high (
      .clk, .rst_n, .cal_en, .cmp(cmp[0]), .phase_code, .gain_code,
      .phase_dac(phase_dac[0]), .gain_dac(gain_dac[0]), .cal_phase(cal_phase[0]), .cal_gain(cal_gain[0]),
      .cal_done(cal_done[0]), .sel(sel[0]), .az(az[0]), .az_theta(az_theta[0]), .az_delta(az_delta[0]),
      .strobe(strobe[0]));

  trim_sar #(.PHASE_KEEP(1'b0), .GAIN_KEEP(1'b0)) keep_low (
      .clk, .rst_n, .cal_en, .cmp(cmp[1]), .phase_code, .gain_code,
      .phase_dac(phase_dac[1]), .gain_dac(gain_dac[1]), .cal_phase(cal_phase[1]), .cal_gain(cal_gain[1]),
      .cal_done(cal_done[1]), .sel(sel[1]), .az(az[1]), .az_theta(az_theta[1]), .az_delta(az_delta[1]),
      .strobe(strobe[1]));

  // COMPARATOR MODELS
  // A code above the target reads as too high. The answer is unknown for 5 ns after the strobe and
  // from the start of each auto-zero, whose output the search must ignore.
  for (genvar unit = 0; unit < 2; unit++) begin : comparators
    initial cmp[unit] = 1'bx;
    logic too_high;
    always @(posedge strobe[unit]) begin
      too_high  = sel[unit] ? int'(gain_dac[unit]) > gain_target : int'(phase_dac[unit]) > phase_target;
      cmp[unit] = 1'bx;
      #5ns cmp[unit] = unit == 0 ? !too_high : too_high;
    end
    always @(posedge az[unit]) cmp[unit] = 1'bx;
  end

  // CHECKS
  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= 20) $display("FAIL %s at %0d ns", what, $time);
    end
  endtask


  logic checking = 1'b0;
  logic [29:0] outputs[2];
  for (genvar unit = 0; unit < 2; unit++) begin : watch
    assign outputs[unit] = {phase_dac[unit], gain_dac[unit], cal_phase[unit], cal_gain[unit], cal_done[unit],
                            sel[unit], az[unit], az_theta[unit], az_delta[unit], strobe[unit]};
    always @(clk or outputs[unit])
      if (checking && $isunknown(outputs[unit])) begin
        reset_unknowns++;
        if (reset_unknowns <= 3) $display("UNKNOWN unit %0d at %t: %b", unit, $time, outputs[unit]);
      end
  end

  // CAL_DONE TIMING
  // Cycle 0 starts at the first rising edge that sees cal_en high.
  localparam int DoneCycle = 26;
  int edges_seen = -1;
  int cycles_to_done[2];
  time done_rose[2];
  always @(posedge clk) edges_seen = cal_en ? edges_seen + 1 : -1;
  for (genvar unit = 0; unit < 2; unit++) begin : timing
    always @(posedge cal_done[unit]) begin
      cycles_to_done[unit] = edges_seen;
      done_rose[unit] = $time;
    end
  end

  // STROBE AND CODE TIMING
  // The comparator input changes with either code, sel and the end of an auto-zero. Every strobe
  // must come 500 ns or more after the last of these and last one half-cycle, and the codes may
  // change only 250 ns or more after a strobe, when its answer is registered.
  int phase_strobes[2], gain_strobes[2];
  for (genvar unit = 0; unit < 2; unit++) begin : schedule
    time input_changed = 0;
    time strobe_rose = 0;
    logic strobing = 1'b0;

    always @(phase_dac[unit] or gain_dac[unit]) begin
      input_changed = $time;
      check($sformatf("unit %0d code changed during a strobe", unit), strobe[unit] !== 1'b1);
      if (cal_en && phase_strobes[unit] + gain_strobes[unit] > 0)
        check($sformatf("unit %0d code changed %0d ns after a strobe", unit, $time - strobe_rose),
              $time - strobe_rose >= Period / 2);
      if (cal_en && cal_done[unit] && $time > done_rose[unit])
        check($sformatf("unit %0d code changed after cal_done", unit), 1'b0);
    end

    always @(gain_dac[unit])
      if (cal_en && !sel[unit])
        check($sformatf("unit %0d gain code %0d during the phase search", unit, gain_dac[unit]), gain_dac[unit] == 6'd32);

    always @(sel[unit] or negedge az[unit]) input_changed = $time;

    always @(posedge strobe[unit]) begin
      strobe_rose = $time;
      strobing = 1'b1;
      check($sformatf("unit %0d strobe %0d ns after an input change", unit, $time - input_changed),
            $time - input_changed >= Period);
      check($sformatf("unit %0d strobe during auto-zero", unit), az[unit] === 1'b0);
      check($sformatf("unit %0d strobe outside calibration", unit), cal_en && !cal_done[unit]);
      if (sel[unit]) gain_strobes[unit]++;
      else begin
        phase_strobes[unit]++;
        check($sformatf("unit %0d phase strobe with gain code %0d", unit, gain_dac[unit]), gain_dac[unit] == 6'd32);
        check($sformatf("unit %0d phase strobe after a gain strobe", unit), gain_strobes[unit] == 0);
      end
    end

    always @(negedge strobe[unit])
      if (strobing) begin
        check($sformatf("unit %0d strobe %0d ns long", unit, $time - strobe_rose), $time - strobe_rose == Period / 2);
        strobing = 1'b0;
      end
  end

  task automatic search(input int phase, input int gain, input time skew);
    phase_target = phase;
    gain_target  = gain;
    phase_code   = 6'(63 - phase);
    gain_code    = 6'(63 - gain);
    repeat (3) @(posedge clk);
    for (int unit = 0; unit < 2; unit++) begin
      phase_strobes[unit]  = 0;
      gain_strobes[unit]   = 0;
      cycles_to_done[unit] = -1;
    end
    #(skew) cal_en = 1'b1;
    repeat (DoneCycle + 3) @(posedge clk);
    @(negedge clk);
    for (int unit = 0; unit < 2; unit++) begin
      check($sformatf("unit %0d done", unit), cal_done[unit]);
      check($sformatf("unit %0d %0d phase strobes", unit, phase_strobes[unit]), phase_strobes[unit] == 6);
      check($sformatf("unit %0d %0d gain strobes", unit, gain_strobes[unit]), gain_strobes[unit] == 6);
      check($sformatf("unit %0d phase %0d got %0d", unit, phase, cal_phase[unit]), int'(cal_phase[unit]) == phase);
      check($sformatf("unit %0d gain %0d got %0d", unit, gain, cal_gain[unit]), int'(cal_gain[unit]) == gain);
      check($sformatf("unit %0d phase dac", unit), phase_dac[unit] == cal_phase[unit]);
      check($sformatf("unit %0d gain dac", unit), gain_dac[unit] == cal_gain[unit]);
      check($sformatf("unit %0d done in cycle %0d", unit, cycles_to_done[unit]),
            cycles_to_done[unit] >= 0 && cycles_to_done[unit] <= DoneCycle);
    end
    #(Period / 4) cal_en = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    for (int unit = 0; unit < 2; unit++) begin
      check($sformatf("unit %0d static phase", unit), phase_dac[unit] == phase_code);
      check($sformatf("unit %0d static gain", unit), gain_dac[unit] == gain_code);
      check($sformatf("unit %0d done cleared", unit), !cal_done[unit]);
      check($sformatf("unit %0d idle controls", unit), !(sel[unit] | az[unit] | az_theta[unit] | az_delta[unit]));
    end
  endtask

  // SEQUENCE
  initial begin
    #1ns rst_n = 1'b0;
    #(3 * Period / 4) rst_n = 1'b1;
    checking = 1'b1;
    for (int target = 0; target < 64; target++) search(target, (target * 37 + 11) % 64, (target % 7) * 61ns + 3ns);
    checking = 1'b0;
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0) $fatal(1, "trim_sar testbench failed");
    $finish;
  end

endmodule
