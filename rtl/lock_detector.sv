// Lock detector: windows of 16 logic cycles, good at 31 to 33 divider edges
// without a lock hit. Three good windows in a row raise lock and two bad ones
// in a row drop it. The detector restarts whenever it is not enabled.
module lock_detector (
    input  logic       clk,
    input  logic       in_reset,
    input  logic       enable,
    input  logic [9:0] div_count,
    input  logic       hit,
    output logic       lock
);

  logic [3:0] cycle;
  logic [9:0] window_start;
  logic       window_hit;
  logic [1:0] good_windows;
  logic       bad_window;

  logic [9:0] edges;
  logic       good;

  assign edges = div_count - window_start;
  assign good  = edges >= 10'd31 && edges <= 10'd33 && !window_hit && !hit;

  always_ff @(posedge clk)
    if (in_reset || !enable) begin
      cycle        <= '0;
      window_start <= div_count;
      window_hit   <= 1'b0;
      good_windows <= '0;
      bad_window   <= 1'b0;
      lock         <= 1'b0;
    end else begin
      cycle      <= cycle + 4'd1;
      window_hit <= window_hit | hit;

      // Window end
      if (cycle == 4'd15) begin
        window_start <= div_count;
        window_hit   <= 1'b0;
        if (good) begin
          bad_window <= 1'b0;
          if (good_windows == 2'd2) lock <= 1'b1;
          else good_windows <= good_windows + 2'd1;
        end else begin
          good_windows <= '0;
          bad_window   <= 1'b1;
          if (bad_window) lock <= 1'b0;
        end
      end
    end

endmodule
