// Start-up and calibration logic of the PLL. It runs on ref/2 (on the
// reference itself while the reset is held), counts divider edges for the band
// search and the lock detector, and watches the reference from the divider
// side. Reset gates the output and opens the loop at once, while band, trim,
// en and out_half wait for the gate-closed acknowledge.
// Every wait on the divider domain is bounded, and a stopped divider ends in
// cal_fail with the divider-stopped bit in FAULT.
module pll_logic (
    input  logic       ref_clk,
    input  logic       div_clk,
    // The clock divider samples rst_n as data on purpose, to select its bypass
    /* verilator lint_off SYNCASYNCNET */
    input  logic       rst_n,
    /* verilator lint_on SYNCASYNCNET */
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

  // Clocks and resets
  logic clk;
  logic ref_rate;
  // Sampled as data on purpose, to give in_reset
  /* verilator lint_off SYNCASYNCNET */
  logic logic_reset;
  /* verilator lint_on SYNCASYNCNET */
  logic ref_reset;
  logic div_reset;

  ref_clock_divider u_clock (.ref_clk, .rst_n, .clk, .ref_rate);

  reset_sync u_logic_reset (.clk,          .rst_n, .reset(logic_reset));
  reset_sync u_ref_reset   (.clk(ref_clk), .rst_n, .reset(ref_reset));
  reset_sync u_div_reset   (.clk(div_clk), .rst_n, .reset(div_reset));

  // Reset seen on the logic clock, for flops that must not move asynchronously
  logic [1:0] reset_history;
  logic       in_reset;

  always_ff @(posedge clk)
    reset_history <= {reset_history[0], logic_reset};

  assign in_reset = reset_history[1];

  // Inputs
  logic vlo_sync;
  logic vhi_sync;
  logic lor_sync;
  logic hit;
  logic [9:0] div_count;

  sync_bit u_vlo_sync (.clk, .d(vlo), .q(vlo_sync));
  sync_bit u_vhi_sync (.clk, .d(vhi), .q(vhi_sync));
  sync_bit u_lor_sync (.clk, .d(lor), .q(lor_sync));

  hit_capture u_hit (.ref_clk, .clk, .lock_hit, .hit);

  div_edge_counter u_edges (.div_clk, .div_reset, .clk, .count(div_count));

  // Watchdog
  ref_watchdog u_watchdog (
      .ref_clk, .ref_reset, .div_clk, .div_reset, .lor
  );

  // Registers
  logic        enable;
  logic        output_enable;
  logic        half_rate;
  logic        manual;
  logic        recalibrate;
  logic [3:0]  manual_band;
  logic [3:0]  manual_trim;
  logic [63:0] trim_table;
  logic [7:0]  status;
  logic [7:0]  fault;
  logic        drift;
  logic        divider_stopped;
  logic [3:0]  state_code;
  logic        logic_lock;

  assign status = {state_code, drift, cal_fail, lor_sync, logic_lock & ~lor_sync};
  assign fault  = {7'd0, divider_stopped};

  registers u_registers (
      .clk, .reset(logic_reset), .in_reset, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
      .band, .trim, .status, .fault, .enable, .output_enable, .half_rate, .manual,
      .recalibrate, .manual_band, .manual_trim, .trim_table
  );

  // Sequencer and lock
  logic gate_ok;
  logic gate_timeout;
  logic tracking;
  logic halt;
  logic sequencer_hiz;

  gate_monitor u_gate (.clk, .gate_closed, .out_en, .ref_rate, .gate_ok, .gate_timeout);

  sequencer u_sequencer (
      .clk, .reset(logic_reset), .in_reset, .enable, .manual, .recalibrate,
      .manual_band, .manual_trim, .trim_table, .div_count,
      .vlo(vlo_sync), .vhi(vhi_sync), .lor(lor_sync), .lock(logic_lock), .gate_ok,
      .gate_timeout, .en, .band, .trim, .park, .hiz(sequencer_hiz), .pfd_clr, .tracking,
      .halt, .cal_fail, .divider_stopped, .drift, .state_code
  );

  lock_detector u_lock (
      .clk, .in_reset, .enable(tracking), .div_count, .hit, .lock(logic_lock)
  );

  output_control u_output (
      .clk, .reset(logic_reset), .in_reset, .gate_ok,
      .allow(tracking & logic_lock & output_enable & ~halt), .half_rate, .out_en, .out_half
  );

  // Pins formed outside the logic clock, so that they follow the reference
  // and the reset when the logic clock has stopped
  assign guard = logic_lock & ~logic_reset;
  assign hiz   = sequencer_hiz | lor;
  assign lock  = logic_lock & ~lor & ~logic_reset;

endmodule
