// Reset test: every flop starts unknown, and no output may be unknown after reset.
// START picks how rst_n begins:
//   0  high, falling 200 ns after the clocks start
//   1  low from time zero, set by an assignment at time zero (an event X to 0)
//   2  low from time zero by its declaration, with no event at all
// In each the reset is held for 2 us after it starts.
`timescale 1ps / 1ps

module reset_tb #(
    parameter int START = 0
);

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = START == 0 ? 1'b1 : START == 2 ? 1'b0 : 1'bx;
  logic       lock_hit = 1'b0;
  logic       vlo = 1'b0;
  logic       vhi = 1'b0;
  logic       gate_closed;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;

  wire [7:0] reg_rdata;
  wire       en, park, hiz, pfd_clr, guard, out_en, out_half, lock, lor, cal_fail;
  wire [3:0] band, trim;

  pll_logic dut (.*);

  // Reference at 200 MHz, divider a little off frequency and phase
  always #2500 ref_clk = ~ref_clk;

  initial begin
    #1300;
    forever #2470 div_clk = ~div_clk;
  end

  // Output path: the gate closes about 12 ns after out_en falls and opens 12 ns after it rises
  always @(out_en) gate_closed <= #12000 !out_en;

  // Unknown bits on the outputs, with every register read back
  integer unknowns;

  task automatic count_unknowns();
    logic [31:0] pins;
    pins = {en, band, trim, park, hiz, pfd_clr, guard, out_en, out_half, lock, lor, cal_fail};
    for (int i = 0; i < 32; i++)
      if (pins[i] !== 1'b0 && pins[i] !== 1'b1) unknowns++;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1000;
      for (int i = 0; i < 8; i++)
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) unknowns++;
    end
  endtask

  initial begin
    unknowns = 0;

    // Clocks run with every flop unknown and rst_n as START gives it, reset for 2 us
    if (START == 0) begin
      #200000;
      rst_n = 1'b0;
    end else if (START == 1) begin
      rst_n = 1'b0;
    end
    #2000000;
    rst_n = 1'b1;

    // Once just after release, before the logic could mend anything, and once later
    #20000;
    count_unknowns();
    #500000;
    count_unknowns();
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
