`timescale 1ns/1ps
// Self-checking testbench of the noise-cancellation filter against the real-number model.
module dcf_tb;

  localparam real PERIOD       = 3906.25;  // ns, 256 kHz
  localparam int  COMPARED     = 4096;     // outputs checked after reset
  localparam int  SPARE        = 64;       // cycles allowed beyond them
  localparam int  RESET_CYCLES = 8;
  localparam real AMPLITUDE    = 0.85;     // V, differential, so that the sum reaches +/-3
  localparam int  TONE_BIN     = 37;       // of COMPARED cycles, 2.3 kHz
  localparam int  FIRST_VALID  = 3;        // rising edge after the release that sets valid

  // The filter registers 2Y[n] on rising edge n+2. The model updates y_twice a few ns after the falling edge
  // between edges n and n+1, so at a quarter period after each rising edge the filter lags it by one cycle.
  localparam int  LATENCY      = 1;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic rst_n = 1'b0;
  real  vin = 0.0;

  logic              y1p, y1m, y2p, y2m;
  real               v1, v2;
  logic signed [3:0] model_twice;
  logic [3:0]        y_twice;
  logic              valid;

  mash11 model (
    .clk(clk), .rst(rst), .vin(vin),
    .y1p(y1p), .y1m(y1m), .y2p(y2p), .y2m(y2m),
    .v1(v1), .v2(v2), .y_twice(model_twice)
  );

  dcf dut (
    .clk(clk), .rst_n(rst_n),
    .y1p(y1p), .y1m(y1m), .y2p(y2p), .y2m(y2m),
    .y_twice(y_twice), .valid(valid)
  );

  // CLOCK
  always #(PERIOD / 2) clk = ~clk;

  // TONE
  // Coherent over the compared cycles, updated every eighth of a period.
  always begin
    vin = AMPLITUDE * $sin(2.0 * 3.141592653589793 * TONE_BIN * $realtime / (COMPARED * PERIOD));
    #(PERIOD / 8);
  end

  // RESET AND CHECK
  logic signed [3:0] history [LATENCY];
  int cycle = 0;
  int compared = 0;
  int mismatches = 0;

  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    #(PERIOD / 4);
    rst   = 1'b0;
    rst_n = 1'b1;

    while (compared < COMPARED && cycle < COMPARED + FIRST_VALID + SPARE) begin
      @(posedge clk);
      #(PERIOD / 4);
      cycle++;

      if (valid !== (cycle >= FIRST_VALID)) begin
        mismatches++;
        if (mismatches <= 10) $display("cycle %0d: valid %b", cycle, valid);
      end

      if (valid === 1'b1 && cycle > LATENCY) begin
        compared++;
        if (y_twice !== history[LATENCY - 1]) begin
          mismatches++;
          if (mismatches <= 10)
            $display("cycle %0d: filter %0d, model %0d", cycle, $signed(y_twice), history[LATENCY - 1]);
        end
      end

      for (int i = LATENCY - 1; i > 0; i--) history[i] = history[i - 1];
      history[0] = model_twice;
    end

    $display("compared = %0d", compared);
    $display("mismatches = %0d", mismatches);
    $display("dcf_tb done");
    $finish;
  end

endmodule
