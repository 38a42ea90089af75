`timescale 1ns/1ps
// Reset test of the noise-cancellation filter with unknown inputs.
module dcf_reset_tb;

  localparam real PERIOD       = 10.0;
  localparam int  REQUIRED     = 1;   // rising edges of reset before the outputs are known
  localparam int  RESET_CYCLES = 8;
  localparam int  RUN_CYCLES   = 64;  // after the release

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic y1p = 1'bx, y1m = 1'bx, y2p = 1'bx, y2m = 1'bx;

  logic [3:0]        y_twice;
  logic              valid;

  dcf dut (
    .clk(clk), .rst_n(rst_n),
    .y1p(y1p), .y1m(y1m), .y2p(y2p), .y2m(y2m),
    .y_twice(y_twice), .valid(valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COUNT
  int checked = 0;
  int unknown = 0;

  task automatic count_unknown();
    logic [4:0] outputs;
    outputs = {valid, y_twice};
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    checked++;
  endtask

  // STIMULUS
  // Known codes after the release come from a fixed seed, both-high codes included.
  int seed = 7;

  initial begin
    repeat (REQUIRED) @(posedge clk);
    repeat (RESET_CYCLES - REQUIRED) begin
      #(PERIOD / 4) count_unknown();
      @(posedge clk);
    end

    #(PERIOD / 4);
    count_unknown();
    rst_n = 1'b1;
    {y1p, y1m, y2p, y2m} = $random(seed);

    repeat (RUN_CYCLES) begin
      @(posedge clk);
      #(PERIOD / 4) count_unknown();
      {y1p, y1m, y2p, y2m} = $random(seed);
    end

    $display("checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $display("dcf_reset_tb done");
    $finish;
  end

endmodule
