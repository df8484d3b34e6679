// Gate-closed acknowledge, resolved on the logic clock
module gate_monitor (
    input  logic clk,
    input  logic gate_closed,
    input  logic out_en,
    output logic gate_ok
);

  // No reset here: this must run while the reset is held, because band, trim,
  // en and out_half wait for it before they take their reset values. Every
  // stage is loaded from known inputs, so it is known after five edges.
  logic [1:0] gate_sync;
  logic [1:0] closed_history;
  logic       closed_now;

  always_ff @(posedge clk)
    gate_sync <= {gate_sync[0], gate_closed};

  assign closed_now = gate_sync[1] & ~out_en;

  always_ff @(posedge clk)
    closed_history <= {closed_history[0], closed_now};

  assign gate_ok = closed_now & closed_history[0] & closed_history[1];

endmodule
