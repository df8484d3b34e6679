// Gate-closed acknowledge, resolved on the logic clock, and its time-out
module gate_monitor (
    input  logic clk,
    input  logic gate_closed,
    input  logic out_en,
    output logic gate_ok,
    output logic gate_timeout
);

  localparam int TIMEOUT_CYCLES = 32;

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
  // A wait of 32 cycles is about six times the normal one.
  logic [5:0] wait_cycles;

  assign gate_timeout = wait_cycles == 6'(TIMEOUT_CYCLES);

  always_ff @(posedge clk)
    if (out_en || gate_ok) wait_cycles <= '0;
    else if (!gate_timeout) wait_cycles <= wait_cycles + 6'd1;

endmodule
