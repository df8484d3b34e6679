// Two-flop synchroniser for a level
module sync_bit (
    input  logic clk,
    input  logic d,
    output logic q
);

  // No reset: the stages load the input, which is known while the reset is
  // held, and a reset here would reach the sequencer asynchronously
  logic [1:0] stages;

  always_ff @(posedge clk)
    stages <= {stages[0], d};

  assign q = stages[1];

endmodule
