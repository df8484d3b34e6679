// Divider edges counted in Gray code on div_clk, read in binary on the logic clock
module div_edge_counter (
    input  logic       div_clk,
    input  logic       div_reset,
    input  logic       clk,
    output logic [9:0] count
);

  logic [9:0] binary;
  logic [9:0] gray;
  logic [9:0] next_binary;

  assign next_binary = binary + 10'd1;

  always_ff @(posedge div_clk or posedge div_reset)
    if (div_reset) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= next_binary;
      gray   <= next_binary ^ (next_binary >> 1);
    end

  // Gray sample, two stages. The logic side has no reset, like every
  // synchroniser into the sequencer, and loads known values within three edges.
  logic [9:0] gray_meta;
  logic [9:0] gray_sync;

  always_ff @(posedge clk) begin
    gray_meta <= gray;
    gray_sync <= gray_meta;
  end

  // Gray to binary
  logic [9:0] decoded;

  always_comb begin
    logic parity;
    parity = 1'b0;
    for (int i = 9; i >= 0; i--) begin
      parity     = parity ^ gray_sync[i];
      decoded[i] = parity;
    end
  end

  always_ff @(posedge clk)
    count <= decoded;

endmodule
