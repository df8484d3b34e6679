// lock_hit taken on every reference period and handed to the logic clock
module hit_capture (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic clk,
    input  logic rst_n,
    input  logic lock_hit,
    output logic hit
);

  // lock_hit moves about 0.3 ns after reference and divider edges, so we
  // sample it on the falling reference edge, half a period away. The logic
  // clock sees every other reference period, so it takes the last two samples.
  logic [2:0] samples;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) samples <= '0;
    else            samples <= {samples[1:0], lock_hit};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) hit <= 1'b0;
    else        hit <= samples[1] | samples[2];

endmodule
