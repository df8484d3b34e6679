// Logic clock at ref/2
module ref_clock_divider (
    input  logic ref_clk,
    input  logic rst_n,
    output logic clk
);

  // The divider must keep running through a reset, because band, trim and en
  // take their reset values on this clock. It has no reset of its own: each
  // edge of rst_n, once resolved on ref_clk, holds it low for one reference
  // period. That only stretches a low phase, and it gives a known phase in
  // simulation.
  logic [2:0] rst_history;
  logic       realign;

  always_ff @(posedge ref_clk)
    rst_history <= {rst_history[1:0], rst_n};

  assign realign = rst_history[2] ^ rst_history[1];

  always_ff @(posedge ref_clk)
    clk <= realign ? 1'b0 : ~clk;

endmodule
