// Reset synchroniser: asserts with rst_n at once, releases on the second clock edge
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset
);

  // The output is active high, so that a simulator that starts every flop at
  // zero still sees an edge on it when rst_n first falls
  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stages <= 2'b11;
    else        stages <= {stages[0], 1'b0};

  assign reset = stages[1];

endmodule
