// lock_hit taken on every reference period and handed to the logic clock
module hit_capture (
    input  logic ref_clk,
    input  logic clk,
    input  logic lock_hit,
    output logic hit
);

  // lock_hit moves about 0.3 ns after reference and divider edges, so we
  // sample it on the falling reference edge, half a period away. The logic
  // clock sees every other reference period, so it takes the last two samples.
  // No reset: the stages load the input and are known within four edges.
  logic [2:0] samples;

  always_ff @(negedge ref_clk)
    samples <= {samples[1:0], lock_hit};

  always_ff @(posedge clk)
    hit <= samples[1] | samples[2];

endmodule
