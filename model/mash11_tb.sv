// Tone testbench of the real-number model, writing the codes and integrator outputs of every cycle.
`timescale 1ns / 1ps

module mash11_tb;
  localparam real PERIOD = 3906.25;  // ns, 256 kHz
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real vin = 0.0;
  logic y1p, y1m, y2p, y2m;
  real v1, v2;
  logic signed [3:0] y_twice;

  real amplitude, offset;
  integer cycles, settle, tone_bin, record_length, fd;
  string record;

  mash11 dut (.clk(clk), .rst(rst), .vin(vin), .y1p(y1p), .y1m(y1m), .y2p(y2p), .y2m(y2m), .v1(v1), .v2(v2),
              .y_twice(y_twice));

  // SETTINGS
  // The tone has tone_bin periods in record_length cycles, after settle cycles from the end of reset.
  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.5;
    if (!$value$plusargs("dc=%f", offset)) offset = 0.0;
    if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = 67;
    if (!$value$plusargs("length=%d", record_length)) record_length = 8192;
    if (!$value$plusargs("settle=%d", settle)) settle = 64;
    if (!$value$plusargs("record=%s", record)) record = "model_record.txt";
    cycles = settle + record_length;
  end

  // CLOCK, HIGH FOR PHASE 1
  always #(PERIOD / 2) clk = !clk;

  // INPUT, UPDATED AT EACH RISING EDGE
  integer cycle = 0;
  always @(posedge clk) begin
    vin <= offset + amplitude * $sin(2.0 * PI * tone_bin * (cycle - settle) / record_length);
    cycle <= cycle + 1;
  end

  // RESET FOR TWO CYCLES, THEN THE RECORD
  // One line a cycle, after the transfer of its phase 2: y1 y2 v1 v2.
  initial begin
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "cannot write %s", record);
    repeat (2) @(posedge clk);
    rst <= 1'b0;
    repeat (cycles) begin
      @(negedge clk);
      #5;
      $fdisplay(fd, "%0d %0d %.9e %.9e", dut.y1, dut.y2, v1, v2);
    end
    $fclose(fd);
    $display("model_cycles = %0d", cycles);
    $finish;
  end
endmodule
