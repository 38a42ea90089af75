// Real-number model of the MASH 1-1 modulator, one charge transfer a clock phase.
`timescale 1ns / 1ps

package mash11_params;

  // NOMINAL VALUES
  // Ratios are of each capacitor to its integrating capacitor, averaged over the two sides.
  real vref = 1.0;                   // V, differential reference
  real cs1 = 78.0 / 156.0;           // Cs1 / Ci1, input and first DAC
  real ch = 1.0 / 156.0;             // Ch / Ci1, global resonance
  real cs2x = 2.0;                   // Cs2x / Ci2, samples v1
  real cd1 = 1.0;                    // Cd1 / Ci2, applies y1
  real cd2 = 0.5;                    // Cd2 / Ci2, applies y2
  real ota1_offset = 0.0;            // V, input at zero output
  real ota2_offset = 0.0;
  localparam real HALF_PERIOD = 1.953125e-6;  // s, at 256 kHz
  real ota1_slew = 1e12;             // V/s, differential output of OTA1
  real noise_rms = 0.0;              // V, input-referred, per sample
  integer noise_seed = 1;

  // OTA GAIN OVER THE SWING
  localparam int POINTS = 9;
  real ota1_points [0:POINTS-1] = '{-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8};
  real ota2_points [0:POINTS-1] = '{-0.5, -0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375, 0.5};
  real ota1_gain [0:POINTS-1] = '{1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9};
  real ota2_gain [0:POINTS-1] = '{1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9};

  // CHARGE THAT OTA1 TRANSFERS
  // Share of a step of v1 that reaches Ci1 within phase 2, at the sizes of the ota1_slew steps. The charge still on
  // Cs1 when the phase ends is lost in the next phase 1. Straight lines between the points, held flat beyond them.
  localparam int STEPS = 4;
  real ota1_step [0:STEPS-1] = '{0.05, 0.25, 0.5, 0.75};
  real ota1_settled [0:STEPS-1] = '{1.0, 1.0, 1.0, 1.0};

  // QUANTIZER THRESHOLDS
  // Each comparator steps up at its rise threshold and back down at its fall threshold. Stage 1 reads v1 in
  // volts, stage 2 reads q2 = 4 v1 / vref - 2 y1 + 2 v2 / vref. The adder's network moves the stage-2 thresholds
  // with y1, so stage 2 has one set for each y1, indexed by y1 + 1.
  real q1_up_rise = 0.25, q1_up_fall = 0.25, q1_down_rise = -0.25, q1_down_fall = -0.25;
  real q2_up_rise [0:2] = '{0.5, 0.5, 0.5};
  real q2_up_fall [0:2] = '{0.5, 0.5, 0.5};
  real q2_down_rise [0:2] = '{-0.5, -0.5, -0.5};
  real q2_down_fall [0:2] = '{-0.5, -0.5, -0.5};

  // OUTPUT SWING
  // V, differential. A transfer that would drive an OTA beyond its swing leaves the rest of its charge on the
  // sampling capacitors, which the next phase 1 discharges.
  real ota1_swing_low = -1e9, ota1_swing_high = 1e9;
  real ota2_swing_low = -1e9, ota2_swing_high = 1e9;

  function automatic real ota1_gain_at(input real out);
    return interpolate(out, 1);
  endfunction

  function automatic real ota2_gain_at(input real out);
    return interpolate(out, 2);
  endfunction

  // Straight lines between the points, held flat beyond the ends.
  function automatic real interpolate(input real out, input int ota);
    real x0, x1, g0, g1;
    for (int k = 0; k < POINTS - 1; k++) begin
      x0 = ota == 1 ? ota1_points[k] : ota2_points[k];
      x1 = ota == 1 ? ota1_points[k+1] : ota2_points[k+1];
      g0 = ota == 1 ? ota1_gain[k] : ota2_gain[k];
      g1 = ota == 1 ? ota1_gain[k+1] : ota2_gain[k+1];
      if (k == 0 && out <= x0) return g0;
      if (out <= x1) return g0 + (g1 - g0) * (out - x0) / (x1 - x0);
    end
    return ota == 1 ? ota1_gain[POINTS-1] : ota2_gain[POINTS-1];
  endfunction

  // PARAMETER FILE
  // Lines of 'name value'. An unknown name stops the run, so a misspelt parameter is never left at nominal.
  task automatic load(input string path);
    integer fd, count, index;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open model parameters %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "unreadable line in model parameters %s", path);
      if ($sscanf(name, "ota1_gain_%d", index) == 1 && index >= 0 && index < POINTS) ota1_gain[index] = value;
      else if ($sscanf(name, "ota2_gain_%d", index) == 1 && index >= 0 && index < POINTS) ota2_gain[index] = value;
      else if ($sscanf(name, "ota1_step_%d", index) == 1 && index >= 0 && index < STEPS) ota1_step[index] = value;
      else if ($sscanf(name, "ota1_settled_%d", index) == 1 && index >= 0 && index < STEPS)
        ota1_settled[index] = value;
      else if (name == "vref") vref = value;
      else if (name == "cs1") cs1 = value;
      else if (name == "ch") ch = value;
      else if (name == "cs2x") cs2x = value;
      else if (name == "cd1") cd1 = value;
      else if (name == "cd2") cd2 = value;
      else if (name == "ota1_offset") ota1_offset = value;
      else if (name == "ota2_offset") ota2_offset = value;
      else if (name == "ota1_slew") ota1_slew = value;
      else if (name == "noise_rms") noise_rms = value;
      else if (name == "noise_seed") noise_seed = integer'(value);
      else if (name == "q1_up_rise") q1_up_rise = value;
      else if (name == "q1_up_fall") q1_up_fall = value;
      else if (name == "q1_down_rise") q1_down_rise = value;
      else if (name == "q1_down_fall") q1_down_fall = value;
      else if (name == "ota1_swing_low") ota1_swing_low = value;
      else if (name == "ota1_swing_high") ota1_swing_high = value;
      else if (name == "ota2_swing_low") ota2_swing_low = value;
      else if (name == "ota2_swing_high") ota2_swing_high = value;
      else if (!stage2_threshold(name, value)) $fatal(1, "unknown model parameter %s in %s", name, path);
    end
    $fclose(fd);
  endtask

  // A stage-2 threshold by name: q2_up_rise sets all three sets, q2_up_rise_plus only the set of y1 = +1.
  function automatic bit stage2_threshold(input string name, input real value);
    bit found = 1'b0;
    for (int set = 0; set < 3; set++) begin
      string suffix;
      suffix = set == 0 ? "_minus" : set == 1 ? "_zero" : "_plus";
      if (name == "q2_up_rise" || name == {"q2_up_rise", suffix}) begin q2_up_rise[set] = value; found = 1'b1; end
      if (name == "q2_up_fall" || name == {"q2_up_fall", suffix}) begin q2_up_fall[set] = value; found = 1'b1; end
      if (name == "q2_down_rise" || name == {"q2_down_rise", suffix}) begin q2_down_rise[set] = value; found = 1'b1; end
      if (name == "q2_down_fall" || name == {"q2_down_fall", suffix}) begin q2_down_fall[set] = value; found = 1'b1; end
    end
    return found;
  endfunction

  // SWITCHED-CAPACITOR TRANSFER
  // Charge on the summing node is kept over one transfer, with the summing node at offset - out / gain at the end
  // of each phase: out (1 + (1 + load) / gain) = out' (1 + 1 / gain) + charge - load offset. charge is the sum of
  // Ck / Ci times each sampled capacitor's step, load the sum of Ck / Ci.
  function automatic real transfer(input real out, input real charge, input real load, input real gain,
                                   input real offset);
    return (out * (1.0 + 1.0 / gain) + charge - load * offset) / (1.0 + (1.0 + load) / gain);
  endfunction

  function automatic real settled_share(input real step);
    real size;
    size = step < 0.0 ? -step : step;
    if (size <= ota1_step[0]) return ota1_settled[0];
    for (int k = 0; k < STEPS - 1; k++)
      if (size <= ota1_step[k+1])
        return ota1_settled[k] + (ota1_settled[k+1] - ota1_settled[k]) * (size - ota1_step[k]) /
               (ota1_step[k+1] - ota1_step[k]);
    return ota1_settled[STEPS-1];
  endfunction

  // SLEWING OUTPUT
  // The output moves from start towards the settled value at no more than rate, time after a transfer begins.
  function automatic real slewed(input real start, input real settled, input real rate, input real time_s);
    real reach;
    reach = rate * time_s;
    if (settled - start > reach) return start + reach;
    if (start - settled > reach) return start - reach;
    return settled;
  endfunction

  // COMPARATOR PAIR
  // Each comparator steps up at its rise threshold and back down at its fall threshold. high is above the upper
  // threshold and low below the lower one, as the set-reset latches hold them.
  task automatic decide(input real in, input real up_rise, input real up_fall, input real down_rise,
                        input real down_fall, inout logic high, inout logic low);
    logic above_up, above_down;
    above_up = high ? in > up_fall : in > up_rise;
    above_down = low ? in > down_rise : in > down_fall;
    high = above_up;
    low = !above_down;
  endtask

  // Both high reaches the DACs and the filter as level 0.
  function automatic int level(input logic high, input logic low);
    return high && !low ? 1 : low && !high ? -1 : 0;
  endfunction

  // ONE CYCLE OF EACH STAGE
  // The modulator and the replay of transistor records both step through these.
  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  task automatic decide_stage1(input real v1_read, inout logic high, inout logic low);
    decide(v1_read, q1_up_rise, q1_up_fall, q1_down_rise, q1_down_fall, high, low);
  endtask

  function automatic real stage2_input(input real v1_held, input int y1, input real v2);
    return 4.0 * v1_held / vref - 2.0 * y1 + 2.0 * v2 / vref;
  endfunction

  task automatic decide_stage2(input real q2, input int y1, inout logic high, inout logic low);
    int set;
    set = y1 + 1;
    decide(q2, q2_up_rise[set], q2_up_fall[set], q2_down_rise[set], q2_down_fall[set], high, low);
  endtask

  // Outputs after the transfer of phase 2. The h branch samples the opposite side of v2, so its charge enters with a
  // minus sign.
  // OTA1 moves its output by the share of the step that it transfers in time.
  function automatic real integrate1(input real v1, input real sampled_in, input int y1, input real v2);
    real charge, step;
    charge = cs1 * (sampled_in - y1 * vref) - ch * v2;
    step = transfer(v1, charge, cs1 + ch, ota1_gain_at(v1), ota1_offset) - v1;
    return clip(v1 + step * settled_share(step), ota1_swing_low, ota1_swing_high);
  endfunction

  function automatic real integrate2(input real v2, input real v1_held, input int y1, input int y2);
    real charge;
    charge = cs2x * v1_held - cd1 * y1 * vref - cd2 * y2 * vref;
    return clip(transfer(v2, charge, cs2x + cd1 + cd2, ota2_gain_at(v2), ota2_offset), ota2_swing_low,
                ota2_swing_high);
  endfunction

endpackage




// MODULATOR
// Stage 1 decides at the rising clock edge on v1 integrated in the last phase 2. In phase 1 Cs1 samples vin,
// Cs2x samples v1, Cd1 takes y1 and Ch samples v2. Stage 2 decides at the falling edge on q2, and in phase 2 both
// integrators transfer: Cs1 to the DAC level of y1 with the charge of Ch, OTA2 the charge of Cs2x, Cd1 and Cd2.
// v1 is the output that the charge of the last transfer settles to. OTA1 slews towards it from v1_start, so
// quantizer 1 reads it half a period after the transfer begins and Cs2x a whole period after.
module mash11 (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic y1p, y1m, y2p, y2m,
  output real  v1, v2,
  output logic signed [3:0] y_twice
);
  import mash11_params::*;

  logic high1, low1, high2, low2;
  int y1, y2, y2_last;
  real sampled_in, q2, v1_start, v1_held;
  integer seed;

  initial begin
    string path;
    if ($value$plusargs("model_params=%s", path)) load(path);
    if ($test$plusargs("no_h")) ch = 0.0;
    seed = noise_seed;
    {high1, low1, high2, low2} = 4'b0000;
    {y1p, y1m, y2p, y2m} = 4'b0000;
    y1 = 0;
    y2 = 0;
    y2_last = 0;
    v1 = 0.0;
    v1_start = 0.0;
    v2 = 0.0;
    y_twice = 4'sd0;
  end

  // STAGE 1, START OF PHASE 1
  always @(posedge clk) begin
    decide_stage1(slewed(v1_start, v1, ota1_slew, HALF_PERIOD), high1, low1);
    y1 = level(high1, low1);
    {y1p, y1m} <= #1 {high1, low1};
  end

  // STAGE 2 AND THE TRANSFERS, START OF PHASE 2
  // Cs1 samples vin at the end of phase 1.
  always @(negedge clk) begin
    sampled_in = vin + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    v1_held = slewed(v1_start, v1, ota1_slew, 2.0 * HALF_PERIOD);
    q2 = stage2_input(v1_held, y1, v2);
    decide_stage2(q2, y1, high2, low2);
    y2 = level(high2, low2);
    {y2p, y2m} <= #1 {high2, low2};

    if (rst) begin
      v1 <= #2 0.0;
      v1_start <= #2 0.0;
      v2 <= #2 0.0;
    end else begin
      v1_start <= #2 v1_held;
      v1 <= #2 integrate1(v1, sampled_in, y1, v2);
      v2 <= #2 integrate2(v2, v1_held, y1, y2);
    end

    // own combination, 2Y = 2 y1 + y2 - y2'
    y_twice <= #2 4'(2 * y1 + y2 - y2_last);
    y2_last = y2;
  end
endmodule
