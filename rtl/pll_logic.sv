// Start-up and calibration logic of the PLL, top level
module pll_logic (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       lock_hit,
    input  logic       vlo,
    input  logic       vhi,
    input  logic       gate_closed,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic       park,
    output logic       hiz,
    output logic       pfd_clr,
    output logic       guard,
    output logic       out_en,
    output logic       out_half,
    output logic       lock,
    output logic       lor,
    output logic       cal_fail
);

  // Placeholder that holds the loop open until the sequencer lands
  logic unused;
  assign unused = ^{ref_clk, div_clk, rst_n, lock_hit, vlo, vhi, gate_closed,
                    reg_we, reg_addr, reg_wdata};

  assign reg_rdata = 8'h00;
  assign en        = 1'b0;
  assign band      = 4'd0;
  assign trim      = 4'd0;
  assign park      = 1'b1;
  assign hiz       = 1'b1;
  assign pfd_clr   = 1'b1;
  assign guard     = 1'b0;
  assign out_en    = 1'b0;
  assign out_half  = 1'b0;
  assign lock      = 1'b0;
  assign lor       = 1'b1;
  assign cal_fail  = 1'b0;

endmodule
