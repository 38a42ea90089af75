// Noise-cancellation filter of the MASH 1-1, giving 2Y = 2 y1[n] + y2[n] - y2[n-1].
module dcf (
  input  logic              clk,
  input  logic              rst_n,  // synchronous
  input  logic              y1p,
  input  logic              y1m,
  input  logic              y2p,
  input  logic              y2m,
  output logic [3:0]        y_twice,  // two's complement, -4 to +4
  output logic              valid
);

  // CODES
  // A code with both outputs high reads as 0.
  logic signed [1:0] code1, code2;

  assign code1 = {y1m & ~y1p, y1p ^ y1m};
  assign code2 = {y2m & ~y2p, y2p ^ y2m};

  // STAGE-1 CAPTURE
  // y1 changes just after the rising edge, so it is taken on the falling edge.
  logic signed [1:0] y1_fall;

  always_ff @(negedge clk) begin
    if (!rst_n) y1_fall <= '0;
    else        y1_fall <= code1;
  end

  // RISING-EDGE ALIGNMENT
  // On rising edge n+1, y1_fall still holds y1[n] and the y2 inputs hold y2[n].
  logic signed [1:0] y1_now, y2_now, y2_last;
  logic [1:0]        filled;       // samples of y2 held since reset

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      y1_now  <= '0;
      y2_now  <= '0;
      y2_last <= '0;
      filled  <= '0;
    end else begin
      y1_now  <= y1_fall;
      y2_now  <= code2;
      y2_last <= y2_now;
      if (filled != 2'd2) filled <= filled + 2'd1;
    end
  end

  // COMBINATION
  // y_twice is declared unsigned because OpenSTA's netlist reader rejects signed ports. The sum is taken signed and
  // truncated to its four bits.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      y_twice <= '0;
      valid   <= 1'b0;
    end else begin
      y_twice <= 2 * y1_now + y2_now - y2_last;
      valid   <= filled == 2'd2;
    end
  end

endmodule
