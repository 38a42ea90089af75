// First integrator of the model under a fixed DAC pattern, writing v1 after every transfer.
`timescale 1ns / 1ps

module agreement_tb;
  import mash11_params::*;

  string parameters_path, pattern_path, record;
  real vin, v2, v1;
  int codes [$];

  // SETTINGS
  initial begin
    if (!$value$plusargs("model_params=%s", parameters_path)) $fatal(1, "no +model_params");
    if (!$value$plusargs("pattern=%s", pattern_path)) $fatal(1, "no +pattern");
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "no +vin");
    if (!$value$plusargs("v2=%f", v2)) $fatal(1, "no +v2");
    if (!$value$plusargs("start=%f", v1)) $fatal(1, "no +start");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record");
    load(parameters_path);
    read_pattern(pattern_path);
    run();
  end

  // PATTERN FILE
  // A comment line, then one code a line.
  task automatic read_pattern(input string path);
    integer fd;
    string line, word;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the pattern %s", path);
    if ($fgets(line, fd) == 0 || line.substr(0, 0) != "#") $fatal(1, "the pattern %s has no comment line", path);
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "%s", word) != 1) continue;
      if (word == "-1") codes.push_back(-1);
      else if (word == "0") codes.push_back(0);
      else if (word == "1" || word == "+1") codes.push_back(1);
      else $fatal(1, "unreadable code %s in the pattern %s", word, path);
    end
    $fclose(fd);
    if (codes.size() == 0) $fatal(1, "the pattern %s holds no codes", path);
  endtask

  // ONE TRANSFER A CYCLE
  // vin and v2 are held, so the values sampled in phase 1 are the bench's. Each phase 2 applies its own code. v1
  // is the output that the charge settles to, and the record holds the output at the end of phase 2, where OTA1
  // may still be slewing towards it.
  task automatic run();
    integer fd;
    real start;
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "cannot write %s", record);
    start = v1;
    foreach (codes[cycle]) begin
      start = slewed(start, v1, ota1_slew, 2.0 * HALF_PERIOD);
      v1 = integrate1(v1, vin, codes[cycle], v2);
      $fdisplay(fd, "%.9e", slewed(start, v1, ota1_slew, HALF_PERIOD));
    end
    $fclose(fd);
    $display("model_cycles = %0d", codes.size());
    $finish;
  endtask
endmodule
