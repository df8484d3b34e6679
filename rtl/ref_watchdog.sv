// Loss-of-reference watchdog on the divider output divided by 2.
// Every rising and falling reference edge steps a 3-bit Gray code, which the
// watchdog samples on both of its edges. A watchdog period without a step
// raises lor, and four periods in a row with steps drop it again.
module ref_watchdog (
    input  logic ref_clk,
    input  logic ref_reset,
    input  logic div_clk,
    input  logic div_reset,
    output logic lor
);

  // Reference edges in Gray code: rising edges step a 2-bit Johnson count and
  // falling edges a toggle. The code repeats every 8 edges, and a watchdog
  // period holds 4, so a running reference always shows a change.
  logic [1:0] rise_count;
  logic       fall_toggle;

  always_ff @(posedge ref_clk or posedge ref_reset)
    if (ref_reset) rise_count <= '0;
    else           rise_count <= {rise_count[0], ~rise_count[1]};

  always_ff @(negedge ref_clk or posedge ref_reset)
    if (ref_reset) fall_toggle <= 1'b0;
    else           fall_toggle <= ~fall_toggle;

  logic [2:0] code;
  assign code = {rise_count, fall_toggle};

  // Watchdog clock
  logic wd_clk;

  always_ff @(posedge div_clk or posedge div_reset)
    if (div_reset) wd_clk <= 1'b0;
    else           wd_clk <= ~wd_clk;

  // In lock both watchdog edges fall on rising reference edges, while the
  // falling edges land half a period away. A single missing reference pulse
  // leaves a gap of 1.5 periods, which a window of two periods always spans.
  // The samples are used after half a watchdog period without a second stage,
  // because a second stage would push the flag past 4 reference periods.
  logic [2:0] rise_sample;
  logic [2:0] rise_previous;
  logic [2:0] fall_sample;
  logic [2:0] fall_previous;

  always_ff @(posedge wd_clk or posedge div_reset)
    if (div_reset) begin
      rise_sample   <= '0;
      rise_previous <= '0;
    end else begin
      rise_sample   <= code;
      rise_previous <= rise_sample;
    end

  always_ff @(negedge wd_clk or posedge div_reset)
    if (div_reset) begin
      fall_sample   <= '0;
      fall_previous <= '0;
    end else begin
      fall_sample   <= code;
      fall_previous <= fall_sample;
    end

  // Missing reference seen at either edge
  logic missed_at_fall;
  logic lor_held;
  logic [1:0] good_periods;

  always_ff @(negedge wd_clk or posedge div_reset)
    if (div_reset) missed_at_fall <= 1'b1;
    else           missed_at_fall <= rise_sample == rise_previous;

  always_ff @(posedge wd_clk or posedge div_reset)
    if (div_reset) begin
      lor_held     <= 1'b1;
      good_periods <= '0;
    end else if (missed_at_fall || fall_sample == fall_previous) begin
      lor_held     <= 1'b1;
      good_periods <= '0;
    end else if (lor_held) begin
      if (good_periods == 2'd3) lor_held <= 1'b0;
      good_periods <= good_periods + 2'd1;
    end

  assign lor = lor_held | missed_at_fall;

endmodule
