// Logic clock: ref/2, and the reference itself while the reset is held
module ref_clock_divider (
    input  logic ref_clk,
    input  logic rst_n,
    output logic clk,
    output logic ref_rate
);

  // While the reset is held the logic runs on the reference itself, so that
  // band, trim, en and out_half take their reset values on a clock that is
  // known from the first reference edges, even with rst_n low from power-up,
  // where no divider phase can be known. rst_n is resolved on rising
  // reference edges (two stages, no reset of their own, since it arrives at
  // any time) and then retimed onto a falling edge, so that the select moves
  // only while the reference is low.
  logic [1:0] reset_stages;
  logic       bypass;

  always_ff @(posedge ref_clk)
    reset_stages <= {reset_stages[0], ~rst_n};

  always_ff @(negedge ref_clk)
    bypass <= reset_stages[1];

  // The divider flop is held low while bypassed. The select then switches
  // between two low inputs at release, and the first ref/2 edge comes one
  // reference period after the last bypassed one. At the select's rise a high
  // half is cut after half a period and the next edge is the reference's, a
  // period or more after the last one.
  logic half;

  always_ff @(posedge ref_clk)
    half <= bypass ? 1'b0 : ~half;

  assign clk      = bypass ? ref_clk : half;
  assign ref_rate = bypass;

endmodule
