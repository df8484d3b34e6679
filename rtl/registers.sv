// Register block: writes synchronised to the logic clock, read-back by address
module registers (
    input  logic        clk,
    input  logic        reset,
    input  logic        in_reset,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    input  logic [3:0]  band,
    input  logic [3:0]  trim,
    input  logic [7:0]  status,
    input  logic [7:0]  fault,
    output logic        enable,
    output logic        output_enable,
    output logic        half_rate,
    output logic        manual,
    output logic        recalibrate,
    output logic [3:0]  manual_band,
    output logic [3:0]  manual_trim,
    output logic [63:0] trim_table
);

  `include "trim_table.svh"

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_BAND   = 4'd1;
  localparam logic [3:0] ADDR_TRIM   = 4'd2;
  localparam logic [3:0] ADDR_TABLE  = 4'd3;
  localparam logic [3:0] ADDR_STATUS = 4'd11;
  localparam logic [3:0] ADDR_FAULT  = 4'd12;

  // Write strobe on the rising edge of the synchronised reg_we
  logic [2:0] we_history;
  logic       write;

  always_ff @(posedge clk)
    if (in_reset) we_history <= '0;
    else          we_history <= {we_history[1:0], reg_we};

  assign write = we_history[1] & ~we_history[2];

  // Registers, reset on the clock so that the sequencer never sees them move
  // between its edges
  logic [3:0] ctrl;

  always_ff @(posedge clk)
    if (in_reset) begin
      ctrl        <= '0;
      recalibrate <= 1'b0;
      manual_band <= '0;
      manual_trim <= '0;
    end else begin
      recalibrate <= 1'b0;
      if (write) begin
        if (reg_addr == ADDR_CTRL) begin
          ctrl        <= reg_wdata[3:0];
          recalibrate <= reg_wdata[4];
        end
        if (reg_addr == ADDR_BAND) manual_band <= reg_wdata[3:0];
        if (reg_addr == ADDR_TRIM) manual_trim <= reg_wdata[3:0];
      end
    end

  // The table alone resets at once, so that it reads its reset values before
  // the reference runs. It reaches the sequencer only through trim, which a
  // reset catches with the pump tri-stated and clears on the clock.
  always_ff @(posedge clk or posedge reset)
    if (reset) trim_table <= TRIM_TABLE_RESET;
    else if (write)
      for (int i = 0; i < 8; i++)
        if (reg_addr == ADDR_TABLE + 4'(i)) trim_table[8*i +: 8] <= reg_wdata;

  assign enable        = ctrl[0];
  assign output_enable = ctrl[1];
  assign half_rate     = ctrl[2];
  assign manual        = ctrl[3];

  // Read-back
  always_comb begin
    reg_rdata = '0;
    if (reg_addr == ADDR_CTRL) reg_rdata = {4'd0, ctrl};
    if (reg_addr == ADDR_BAND) reg_rdata = {4'd0, band};
    if (reg_addr == ADDR_TRIM) reg_rdata = {4'd0, trim};
    for (int i = 0; i < 8; i++)
      if (reg_addr == ADDR_TABLE + 4'(i)) reg_rdata = trim_table[8*i +: 8];
    if (reg_addr == ADDR_STATUS) reg_rdata = status;
    if (reg_addr == ADDR_FAULT)  reg_rdata = fault;
  end

endmodule
