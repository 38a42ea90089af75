// Cycles of a transistor record stepped one at a time through the model's own functions.
`timescale 1ns / 1ps

module replay_tb;
  import mash11_params::*;

  string parameters_path, states_path, record;

  initial begin
    if (!$value$plusargs("model_params=%s", parameters_path)) $fatal(1, "no +model_params");
    if (!$value$plusargs("states=%s", states_path)) $fatal(1, "no +states");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record");
    load(parameters_path);
    replay();
  end

  // Distance of an input from the nearer of the two thresholds that a comparator pair uses in this state.
  function automatic real margin(input real in, input real upper, input real lower);
    real above, below;
    above = in > upper ? in - upper : upper - in;
    below = in > lower ? in - lower : lower - in;
    return above < below ? above : below;
  endfunction

  // ONE LINE A CYCLE
  // In: the input as Cs1 sampled it, v1 where quantizer 1 decided, v1 and v2 where quantizer 2 decided, the codes of
  // the cycle and of the cycle before. Out: the model's codes on those same inputs, q2, the distance of each decision
  // from its nearer threshold, then v1 where quantizer 1 and where quantizer 2 read it next and v2 at the next
  // decision of quantizer 2, after one transfer from the transistors' state with the transistors' codes.
  task automatic replay();
    integer source, sink, count, cycles;
    real sampled_in, v1_read, v1, v2, q2, settled, margin1, margin2;
    int y1, y2, y1_last, y2_last, set;
    logic high1, low1, high2, low2;

    source = $fopen(states_path, "r");
    if (source == 0) $fatal(1, "cannot open the replay states %s", states_path);
    sink = $fopen(record, "w");
    if (sink == 0) $fatal(1, "cannot write %s", record);
    cycles = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%f %f %f %f %d %d %d %d\n", sampled_in, v1_read, v1, v2, y1, y2, y1_last, y2_last);
      if (count != 8) $fatal(1, "unreadable line %0d in the replay states %s", cycles + 1, states_path);
      if (y1 < -1 || y1 > 1 || y2 < -1 || y2 > 1 || y1_last < -1 || y1_last > 1 || y2_last < -1 || y2_last > 1)
        $fatal(1, "a code that is not -1, 0 or 1 on line %0d of %s", cycles + 1, states_path);

      // QUANTIZERS, EACH PAIR IN THE STATE OF THE TRANSISTORS' LAST CODE
      high1 = y1_last == 1;
      low1 = y1_last == -1;
      margin1 = margin(v1_read, high1 ? q1_up_fall : q1_up_rise, low1 ? q1_down_rise : q1_down_fall);
      decide_stage1(v1_read, high1, low1);

      q2 = stage2_input(v1, y1, v2);
      set = y1 + 1;
      high2 = y2_last == 1;
      low2 = y2_last == -1;
      margin2 = margin(q2, high2 ? q2_up_fall[set] : q2_up_rise[set], low2 ? q2_down_rise[set] : q2_down_fall[set]);
      decide_stage2(q2, y1, high2, low2);

      // ONE TRANSFER
      // OTA1 slews from the transistors' v1 at the decision of quantizer 2, where the transfer starts.
      settled = integrate1(v1, sampled_in, y1, v2);
      $fdisplay(sink, "%0d %0d %.9e %.9e %.9e %.9e %.9e %.9e", level(high1, low1), level(high2, low2), q2, margin1,
                margin2, slewed(v1, settled, ota1_slew, HALF_PERIOD), slewed(v1, settled, ota1_slew, 2.0 * HALF_PERIOD),
                integrate2(v2, v1, y1, y2));
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    if (cycles == 0) $fatal(1, "the replay states %s hold no cycle", states_path);
    $display("replay_cycles = %0d", cycles);
    $finish;
  endtask
endmodule
