// Gate-closed acknowledge, resolved on the logic clock, and its time-out
module gate_monitor (
    input  logic clk,
    input  logic gate_closed,
    input  logic out_en,
    input  logic ref_rate,
    output logic gate_ok,
    output logic gate_timeout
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

  // The buffer answers on divider clocks, so a stopped divider never answers.
  // The wait is 64 reference periods, 32 cycles of ref/2, about six times the
  // normal one. It counts reference periods, two a cycle at ref/2 and one while
  // ref_rate says that the logic clock is the reference (the reset is held).
  localparam int TIMEOUT_PERIODS = 64;

  logic [6:0] wait_periods;

  assign gate_timeout = wait_periods >= 7'(TIMEOUT_PERIODS);

  always_ff @(posedge clk)
    if (out_en || gate_ok) wait_periods <= '0;
    else if (!gate_timeout) wait_periods <= wait_periods + (ref_rate ? 7'd1 : 7'd2);

endmodule
