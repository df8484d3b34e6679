// Start-up sequencer and band calibration. After enable it powers the bias,
// searches the band by successive approximation on counts of divider edges
// with Vctrl parked, loads the band's pump trim and releases the loop. After
// settling it may step the band once to bring Vctrl inside the monitor's
// window, then tracks lock, with a time-out that recalibrates once and then
// gives up. Band, trim and en move only after the gate-closed acknowledge,
// except when the divider domain stops answering (no divider edges, no
// acknowledge, or lor held): en then drops at once, which kills the output,
// and the sequencer stops in FAIL with divider_stopped set.
module sequencer (
    input  logic        clk,
    input  logic        reset,
    input  logic        in_reset,
    input  logic        enable,
    input  logic        manual,
    input  logic        recalibrate,
    input  logic [3:0]  manual_band,
    input  logic [3:0]  manual_trim,
    input  logic [63:0] trim_table,
    input  logic [9:0]  div_count,
    input  logic        vlo,
    input  logic        vhi,
    input  logic        lor,
    input  logic        lock,
    input  logic        gate_ok,
    input  logic        gate_timeout,
    output logic        en,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic        park,
    output logic        hiz,
    output logic        pfd_clr,
    output logic        tracking,
    output logic        halt,
    output logic        cal_fail,
    output logic        divider_stopped,
    output logic        drift,
    output logic [3:0]  state_code
);

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    BIAS    = 4'd1,
    TRIAL   = 4'd2,
    COUNT   = 4'd3,
    TRIM    = 4'd4,
    RELEASE = 4'd5,
    SETTLE  = 4'd6,
    STEP    = 4'd7,
    TRACK   = 4'd8,
    FAIL    = 4'd9
  } state_t;

  localparam int BIAS_CYCLES    = 32;
  localparam int TRIAL_CYCLES   = 8;
  localparam int COUNT_CYCLES   = 128;
  localparam int SETTLE_CYCLES  = 160;
  localparam int STEP_CYCLES    = 32;
  localparam int TIMEOUT_CYCLES = 400;
  localparam int LOR_CYCLES     = 128;
  localparam int IDLE_CYCLES    = 16;

  localparam logic [9:0] TARGET_COUNT = 10'd256;
  localparam logic [9:0] END_MARGIN   = 10'd3;

  state_t     state;
  logic [8:0] timer;
  logic [8:0] acquire_timer;
  logic [3:0] target;
  logic [3:0] search_code;
  logic [3:0] search_bit;
  logic       end_check;
  logic       band_loaded;
  logic       manual_run;
  logic       stepped;
  logic       timed_out;
  logic [9:0] count_start;

  logic [9:0] count;
  logic [3:0] kept_code;
  logic       end_band_ok;
  logic [3:0] table_trim;

  assign count     = div_count - count_start;
  assign kept_code = count >= TARGET_COUNT ? search_code | search_bit : search_code;

  // An end band is kept when the window can still reach the target from park
  assign end_band_ok = band == 4'd0 ? count >= TARGET_COUNT - END_MARGIN
                                    : count <= TARGET_COUNT + END_MARGIN;

  assign table_trim = trim_table[{target, 2'b00} +: 4];

  // Divider watch
  //
  // From the trial band to tracking the divider gives about two edges a cycle,
  // so 16 cycles without one mean it has stopped. It gives at most three in a
  // cycle (220 MHz against 97.5 MHz), so the low three bits of the count show
  // every change. In BIAS the oscillator may still be starting, so there we
  // bound the wait for lor instead. A running divider clears lor about 20
  // cycles after en, and the bias alone may take 31.
  logic       watching;
  logic [2:0] last_count;
  logic [4:0] idle_cycles;
  logic       divider_idle;
  logic       lor_stuck;

  assign watching     = state >= TRIAL && state <= TRACK;
  assign divider_idle = idle_cycles == 5'(IDLE_CYCLES);
  assign lor_stuck    = state == BIAS && en && lor && timer == 9'(LOR_CYCLES - 1);
  assign halt         = divider_idle || gate_timeout || lor_stuck;

  always_ff @(posedge clk) begin
    last_count <= div_count[2:0];
    if (in_reset || !watching || div_count[2:0] != last_count) idle_cycles <= '0;
    else if (!divider_idle) idle_cycles <= idle_cycles + 5'd1;
  end

  // Sequencer state, codes and timers
  //
  // These flops have no asynchronous reset. The reset reaches them through
  // in_reset, resolved on this clock, so that band, trim and en move only on a
  // clock edge after the gate has closed, and hold when there is no clock.
  always_ff @(posedge clk) begin
    if (in_reset) begin
      state           <= IDLE;
      timer           <= '0;
      acquire_timer   <= '0;
      cal_fail        <= 1'b0;
      drift           <= 1'b0;
      timed_out       <= 1'b0;
      end_check       <= 1'b0;
      band_loaded     <= 1'b0;
      manual_run      <= 1'b0;
      stepped         <= 1'b0;
      target          <= '0;
      search_code     <= '0;
      search_bit      <= '0;
      count_start     <= '0;
      divider_stopped <= 1'b0;
      if (gate_ok) begin
        en   <= 1'b0;
        band <= '0;
        trim <= '0;
      end else if (gate_timeout) begin
        en <= 1'b0;
      end
    end else if (!enable) begin
      state           <= IDLE;
      cal_fail        <= 1'b0;
      drift           <= 1'b0;
      divider_stopped <= 1'b0;
      if (gate_ok) begin
        en   <= 1'b0;
        band <= '0;
        trim <= '0;
      end else if (gate_timeout) begin
        en <= 1'b0;
      end
    end else if (recalibrate || (lor && state != BIAS && state != FAIL)) begin
      // Full cold start, bias left on
      state           <= BIAS;
      timer           <= '0;
      cal_fail        <= 1'b0;
      drift           <= 1'b0;
      timed_out       <= 1'b0;
      divider_stopped <= 1'b0;
    end else if (halt) begin
      // The acknowledge needs divider clocks, so we cannot wait for it. en low
      // sets the buffer's static kill, which ends the output on a whole half
      // cycle and reports the gate closed.
      state           <= FAIL;
      cal_fail        <= 1'b1;
      divider_stopped <= 1'b1;
      en              <= 1'b0;
    end else begin
      timer <= timer + 9'd1;
      if (acquire_timer != '1) acquire_timer <= acquire_timer + 9'd1;

      case (state)
        IDLE: begin
          state           <= BIAS;
          timer           <= '0;
          cal_fail        <= 1'b0;
          drift           <= 1'b0;
          timed_out       <= 1'b0;
          divider_stopped <= 1'b0;
        end

        BIAS: begin
          if (!en) begin
            timer <= '0;
            if (gate_ok) en <= 1'b1;
          end else if (timer >= 9'(BIAS_CYCLES - 1) && !lor) begin
            manual_run  <= manual;
            stepped     <= 1'b0;
            end_check   <= 1'b0;
            band_loaded <= 1'b0;
            search_code <= '0;
            search_bit  <= 4'b1000;
            if (manual) begin
              target <= manual_band;
              state  <= TRIM;
            end else begin
              target <= 4'b1000;
              state  <= TRIAL;
            end
          end
        end

        // Trial band, then settling with Vctrl parked
        TRIAL: begin
          if (!band_loaded) begin
            timer <= '0;
            if (gate_ok) begin
              band        <= target;
              band_loaded <= 1'b1;
            end
          end else if (timer == 9'(TRIAL_CYCLES - 1)) begin
            count_start <= div_count;
            timer       <= '0;
            state       <= COUNT;
          end
        end

        // Divider edges over 128 cycles, 256 at the target frequency
        COUNT: begin
          if (timer == 9'(COUNT_CYCLES - 1)) begin
            band_loaded <= 1'b0;
            if (end_check) begin
              if (end_band_ok) state <= TRIM;
              else begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end
            end else if (search_bit[0]) begin
              target <= kept_code;
              if (kept_code == 4'd0 || kept_code == 4'd15) begin
                end_check <= 1'b1;
                state     <= TRIAL;
              end else begin
                state <= TRIM;
              end
            end else begin
              search_code <= kept_code;
              search_bit  <= search_bit >> 1;
              target      <= kept_code | (search_bit >> 1);
              state       <= TRIAL;
            end
          end
        end

        TRIM: begin
          timer <= '0;
          if (gate_ok) begin
            band  <= target;
            trim  <= manual_run ? manual_trim : table_trim;
            state <= RELEASE;
          end
        end

        // Park opens, then the detector, then the pump
        RELEASE: begin
          acquire_timer <= '0;
          if (timer == 9'd1) begin
            timer <= '0;
            if (stepped || manual_run) state <= TRACK;
            else state <= SETTLE;
          end
        end

        // Vctrl checked against the monitor's window once
        SETTLE: begin
          if (timer == 9'(SETTLE_CYCLES - 1)) begin
            timer <= '0;
            if (vhi && band != 4'd0) begin
              target <= band - 4'd1;
              state  <= STEP;
            end else if (vlo && !vhi && band != 4'd15) begin
              target <= band + 4'd1;
              state  <= STEP;
            end else begin
              state <= TRACK;
            end
          end
        end

        STEP: begin
          stepped <= 1'b1;
          if (timer == 9'(STEP_CYCLES - 1)) state <= TRIM;
        end

        TRACK: begin
          if (lock) begin
            acquire_timer <= '0;
            timed_out     <= 1'b0;
            if (vlo || vhi) drift <= 1'b1;
          end else if (acquire_timer == 9'(TIMEOUT_CYCLES - 1)) begin
            timer     <= '0;
            timed_out <= 1'b1;
            if (timed_out) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else begin
              state <= BIAS;
            end
          end
        end

        FAIL: ;

        default: state <= IDLE;
      endcase
    end
  end

  // Loop controls, asserted with the reset at once
  logic loop_closed;
  logic detector_free;

  always_comb begin
    loop_closed   = state == SETTLE || state == TRACK;
    detector_free = loop_closed || (state == RELEASE && timer != '0);
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      park    <= 1'b1;
      pfd_clr <= 1'b1;
      hiz     <= 1'b1;
    end else begin
      park    <= !(loop_closed || state == RELEASE);
      pfd_clr <= !detector_free;
      hiz     <= !loop_closed;
    end

  assign tracking   = state == TRACK;
  assign state_code = state;

endmodule
