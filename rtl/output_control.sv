// Output gate and rate select. A rate change closes the gate, waits for the
// acknowledge, switches out_half and opens the gate two logic cycles later.
module output_control (
    input  logic clk,
    input  logic reset,
    input  logic in_reset,
    input  logic gate_ok,
    input  logic allow,
    input  logic half_rate,
    output logic out_en,
    output logic out_half
);

  logic rate_wrong;
  logic changed;
  logic settled;

  assign rate_wrong = out_half != half_rate;
  assign changed    = !in_reset && rate_wrong && gate_ok;

  // out_half has no asynchronous reset, so that it moves only behind a closed gate
  always_ff @(posedge clk)
    if (in_reset) begin
      if (gate_ok) out_half <= 1'b0;
    end else if (changed) begin
      out_half <= half_rate;
    end

  always_ff @(posedge clk)
    settled <= in_reset || !changed;

  // Gated at once by the reset
  always_ff @(posedge clk or posedge reset)
    if (reset) out_en <= 1'b0;
    else if (!allow || rate_wrong || in_reset) out_en <= 1'b0;
    else if (settled) out_en <= 1'b1;

endmodule
