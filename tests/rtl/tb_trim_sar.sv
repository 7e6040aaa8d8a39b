// Self-checking testbench of the trim search against comparators that answer X for 5 ns after each strobe.
`timescale 1ns / 1ps

module tb_trim_sar;

  localparam time Period = 500ns;  // 2 MHz trim clock

  // SCHEDULE
  // Step n is the clock edge n half-periods after E1. E0 is the first rising edge that sees cal_en,
  // and the search counts from E1 because of the two-flop synchroniser.
  localparam int ZeroTheta   = 2;   // E2, theta auto-zero
  localparam int PhaseFirst  = 6;   // E4, phase bit 5 tried
  localparam int ZeroDelta   = 24;  // E13, Delta selected and auto-zeroed
  localparam int GainFirst   = 28;  // E15, gain bit 5 tried
  localparam int Done        = 46;  // E24, 12.0 us after E0
  localparam int BitSteps    = 3;   // one bit every 1.5 periods
  localparam int StrobeSteps = 2;   // trial to strobe
  localparam int ReleaseEdge = 3;   // rising edge after cal_en falls that clears cal_done and sel
  localparam time ReadTime   = 26 * Period;  // tester reads the codes this long after cal_en rises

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

  // EDGES
  int edges_seen = -1;
  time first_edge = 0;  // E0
  time release_edge = 0;
  always @(posedge clk)
    if (!cal_en) edges_seen = -1;
    else if (++edges_seen == 0) first_edge = $time;

  function automatic time step_time(input int step);
    return first_edge + Period + step * Period / 2;
  endfunction

  // CONTROL SCHEDULE
  // Every change of a control while cal_en is high must be the next one of its list, at its own
  // edge. With cal_en low, only cal_done and sel may change, falling together at the release edge.
  localparam int Controls = 6;
  localparam int Strobe = 0, AutoZero = 1, AutoZeroTheta = 2, AutoZeroDelta = 3, Select = 4, Finished = 5;
  logic [Controls-1:0] controls[2];
  int changes[2][Controls];

  function automatic string control_name(input int control);
    case (control)
      Strobe:        return "strobe";
      AutoZero:      return "az";
      AutoZeroTheta: return "az_theta";
      AutoZeroDelta: return "az_delta";
      Select:        return "sel";
      default:       return "cal_done";
    endcase
  endfunction

  // Step of the n-th change while cal_en is high, or -1 past the last. Every list starts with a rise.
  function automatic int change_step(input int control, input int n);
    case (control)
      Strobe:
        if (n < 24) return (n < 12 ? PhaseFirst : GainFirst) + BitSteps * (n / 2 % 6) + StrobeSteps + n % 2;
      AutoZero:
        if (n < 4) return n == 0 ? ZeroTheta : n == 1 ? PhaseFirst : n == 2 ? ZeroDelta : GainFirst;
      AutoZeroTheta:
        if (n < 2) return n == 0 ? ZeroTheta : PhaseFirst;
      AutoZeroDelta:
        if (n < 2) return n == 0 ? ZeroDelta : GainFirst;
      Select:
        if (n < 1) return ZeroDelta;
      Finished:
        if (n < 1) return Done;
    endcase
    return -1;
  endfunction

  function automatic int change_count(input int control);
    int n = 0;
    while (change_step(control, n) >= 0) n++;
    return n;
  endfunction

  task automatic scheduled(input int unit, input int control, input logic level);
    int n, step;
    string what, went;
    went = "went unknown";
    if (level === 1'b1) went = "rose";
    if (level === 1'b0) went = "fell";
    what = $sformatf("unit %0d %s %s %0d ns after E0", unit, control_name(control), went, $time - first_edge);
    if (cal_en) begin
      // Icarus 13 leaves changes[unit][control]++ unresolved at run time, so the count is read and written back.
      n = changes[unit][control];
      changes[unit][control] = n + 1;
      step = change_step(control, n);
      if (step < 0) check($sformatf("%s, past its %0d changes", what, n), 1'b0);
      else check($sformatf("%s, where change %0d is a %s %0d ns after E0", what, n + 1, n % 2 == 0 ? "rise" : "fall",
                           step_time(step) - first_edge),
                 level === (n % 2 == 0) && $time == step_time(step));
    end else begin
      check($sformatf("%s with cal_en low", what),
            (control == Select || control == Finished) && level === 1'b0 && $time == release_edge);
    end
  endtask

  for (genvar unit = 0; unit < 2; unit++) begin : changing
    assign controls[unit] = {cal_done[unit], sel[unit], az_delta[unit], az_theta[unit], az[unit], strobe[unit]};
    for (genvar control = 0; control < Controls; control++) begin : line
      wire level = controls[unit][control];
      always @(level) if (checking) scheduled(unit, control, level);
    end

    always @(cal_phase[unit] or cal_gain[unit])
      if (checking)
        check($sformatf("unit %0d result codes changed %0d ns after E0", unit, $time - first_edge),
              cal_en && $time == step_time(Done));
  end

  // The DACs take code 32 as soon as cal_en rises, ahead of the synchroniser.
  always @(posedge cal_en) begin
    #1ns;
    for (int unit = 0; unit < 2; unit++)
      check($sformatf("unit %0d codes %0d and %0d as cal_en rises", unit, phase_dac[unit], gain_dac[unit]),
            phase_dac[unit] == 6'd32 && gain_dac[unit] == 6'd32);
  end

  // STROBE AND CODE TIMING
  // The comparator input changes with either code, sel and the end of an auto-zero. Every strobe
  // must come 500 ns or more after the last of these and last one half-cycle, and the codes may
  // change only 250 ns or more after a strobe, when its answer is registered.
  int phase_strobes[2], gain_strobes[2];
  time done_rose[2];
  for (genvar unit = 0; unit < 2; unit++) begin : schedule
    time input_changed = 0;
    time strobe_rose = 0;
    logic strobing = 1'b0;

    always @(posedge cal_done[unit]) done_rose[unit] = $time;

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
    time fell;
    phase_target = phase;
    gain_target  = gain;
    phase_code   = 6'(63 - phase);
    gain_code    = 6'(63 - gain);
    repeat (3) @(posedge clk);
    for (int unit = 0; unit < 2; unit++) begin
      phase_strobes[unit] = 0;
      gain_strobes[unit]  = 0;
      for (int control = 0; control < Controls; control++) changes[unit][control] = 0;
    end
    #(skew) cal_en = 1'b1;

    // Read as a tester would, without waiting for cal_done.
    #(ReadTime);
    for (int unit = 0; unit < 2; unit++) begin
      check($sformatf("unit %0d done", unit), cal_done[unit]);
      check($sformatf("unit %0d %0d phase strobes", unit, phase_strobes[unit]), phase_strobes[unit] == 6);
      check($sformatf("unit %0d %0d gain strobes", unit, gain_strobes[unit]), gain_strobes[unit] == 6);
      check($sformatf("unit %0d phase %0d got %0d", unit, phase, cal_phase[unit]), int'(cal_phase[unit]) == phase);
      check($sformatf("unit %0d gain %0d got %0d", unit, gain, cal_gain[unit]), int'(cal_gain[unit]) == gain);
      check($sformatf("unit %0d phase dac", unit), phase_dac[unit] == cal_phase[unit]);
      check($sformatf("unit %0d gain dac", unit), gain_dac[unit] == cal_gain[unit]);
      for (int control = 0; control < Controls; control++)
        check($sformatf("unit %0d %s changed %0d times, not %0d", unit, control_name(control), changes[unit][control],
                        change_count(control)), changes[unit][control] == change_count(control));
    end

    // Drop cal_en away from the clock edges.
    @(negedge clk);
    #(Period / 4) cal_en = 1'b0;
    fell = $time;
    release_edge = first_edge + ((fell - first_edge) / Period + ReleaseEdge) * Period;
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
