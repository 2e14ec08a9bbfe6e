// Control top of the anktune PLL: registers, start-up sequencer, calibration and the integral path.
module anktune_ctrl (
  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        dither_clk,
  input  logic        bb_late,
  input  logic        rst_n,

  output logic [2:0]  coarse,
  output logic [3:0]  fine,
  output logic [63:0] integ,
  output logic [3:0]  icp,
  output logic        pump_en,
  output logic        pump_cal,
  output logic [1:0]  ratio,
  output logic        div_rst,
  output logic        pfd_rst,

  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        lock,
  output logic        lol,
  output logic        stn_settle
);

  // REGISTER ADDRESSES
  // Address 16 + k holds the stored step of carry k, from fine k to fine k + 1.
  localparam logic [4:0] CONTROL     = 5'd0;
  localparam logic [4:0] STATUS      = 5'd1;
  localparam logic [4:0] BAND        = 5'd2;
  localparam logic [4:0] TRIM        = 5'd3;
  localparam logic [4:0] STEP        = 5'd4;
  localparam logic [4:0] ACCUMULATOR = 5'd5;
  localparam logic [4:0] LAST_COUNT  = 5'd6;
  localparam logic [4:0] TRACKING    = 5'd7;
  localparam logic [4:0] JITTER      = 5'd8;
  localparam logic [4:0] TIMING      = 5'd9;
  localparam logic [4:0] UNIT        = 5'd10;
  localparam logic [4:0] SHIFT       = 5'd11;
  localparam logic [4:0] TARGET      = 5'd12;

  // STATES
  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] MANUAL        = 4'd1;
  localparam logic [3:0] RESET         = 4'd2;
  localparam logic [3:0] DIVIDER_START = 4'd3;
  localparam logic [3:0] COARSE_SEARCH = 4'd4;
  localparam logic [3:0] FINE_SEARCH   = 4'd5;
  localparam logic [3:0] UNIT_SIZE     = 4'd6;
  localparam logic [3:0] PRESET        = 4'd7;
  localparam logic [3:0] ACQUIRE       = 4'd8;
  localparam logic [3:0] STEP_MEASURE  = 4'd9;
  localparam logic [3:0] GAIN_TRIM     = 4'd10;
  localparam logic [3:0] TRACK         = 4'd11;
  localparam logic [3:0] CAL_FAIL      = 4'd12;

  // CALIBRATION FAILURES
  localparam logic [1:0] FAIL_BAND = 2'd1;
  localparam logic [1:0] FAIL_FDIV = 2'd2;
  localparam logic [1:0] FAIL_TRIM = 2'd3;

  // DESIGN VALUES
  localparam logic [15:0] DESIGN_STEP    = 16'h6000;  // 24.0 codes, 48 fine fins against a 2-fin unit
  localparam logic [15:0] DESIGN_TARGET  = 16'd17343; // 4335.75, the budget's at slow (anktune registers)
  localparam logic [7:0]  DESIGN_JITTER  = 8'd29;     // 1.81 ps, the budget's at slow
  localparam logic [11:0] SEARCH_COUNT   = 12'd256;   // fdiv edges in 256 cycles at the target
  localparam logic [11:0] UNIT_COUNT     = 12'd1024;  // fdiv edges in 1024 cycles at the target
  localparam logic [12:0] BIAS_CYCLES    = 13'd250;
  localparam logic [12:0] EDGE_TIMEOUT   = 13'd256;
  localparam logic [12:0] COUNT_SETTLE   = 13'd4;
  localparam logic [12:0] ACQUIRE_CYCLES = 13'd128;
  localparam logic [12:0] MANUAL_HOLD    = 13'd4;
  localparam logic [3:0]  CORRECTION_WINDOWS = 4'd15;
  localparam logic [10:0] SETTLE_CYCLES  = 11'd1024;  // 4 us, 16 closed-switch time constants at slow

  // Limit on KI x unit count for the integral zero at fc/12, per 1/16 ps of jitter, in units
  // of 2^-16: 4 pi^2 (sigma/2) fc^2 64512 / (12 sqrt(2/pi) fref) with fc = 6.0 MHz.
  localparam logic [6:0]  JITTER_GAIN    = 7'd78;

  // CONTROL REGISTERS
  logic        enable, manual;
  logic [1:0]  ratio_request;
  logic [3:0]  fast_shift, tracking_shift, rule_shift, tracking_used;
  logic [7:0]  jitter, pump_wait;
  logic [1:0]  average_select;
  logic [2:0]  stage_log, gear_step;
  logic [15:0] target;          // 14.2

  logic write_control, write_status, write_band, write_trim, write_step, write_accumulator;
  logic write_tracking, write_jitter, write_timing, write_target, write_carry;
  assign write_control     = reg_we && reg_addr == CONTROL;
  assign write_status      = reg_we && reg_addr == STATUS;
  assign write_band        = reg_we && reg_addr == BAND;
  assign write_trim        = reg_we && reg_addr == TRIM;
  assign write_step        = reg_we && reg_addr == STEP;
  assign write_accumulator = reg_we && reg_addr == ACCUMULATOR;
  assign write_tracking    = reg_we && reg_addr == TRACKING;
  assign write_jitter      = reg_we && reg_addr == JITTER;
  assign write_timing      = reg_we && reg_addr == TIMING;
  assign write_target      = reg_we && reg_addr == TARGET;
  assign write_carry       = reg_we && reg_addr[4] && reg_addr[3:0] != 4'hf;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b0;
      manual         <= 1'b0;
      ratio_request  <= 2'd2;
      fast_shift     <= 4'd4;
      tracking_shift <= 4'd11;
      jitter         <= DESIGN_JITTER;
      pump_wait      <= 8'd8;
      average_select <= 2'd0;
      stage_log      <= 3'd6;
      gear_step      <= 3'd3;
      target         <= DESIGN_TARGET;
    end else begin
      if (write_control) begin
        enable        <= reg_wdata[0];
        manual        <= reg_wdata[2];
        ratio_request <= reg_wdata[4:3];
        fast_shift    <= reg_wdata[8:5];
      end
      if (write_tracking)
        tracking_shift <= reg_wdata[3:0];
      if (write_jitter)
        jitter <= reg_wdata[7:0];
      if (write_timing) begin
        pump_wait      <= reg_wdata[7:0];
        average_select <= reg_wdata[9:8];
        stage_log      <= reg_wdata[12:10];
        gear_step      <= reg_wdata[15:13];
      end
      if (write_target)
        target <= reg_wdata;
    end

  assign tracking_used = (rule_shift > tracking_shift) ? rule_shift : tracking_shift;

  // A start bit or a new ratio restarts the sequence. The ratio reaches the dividers
  // only while they are held in reset, so a running Johnson counter never sees it change.
  logic start_write, ratio_write, enable_now, manual_now;
  assign start_write = write_control && reg_wdata[1];
  assign ratio_write = write_control && reg_wdata[4:3] != ratio_request;
  assign enable_now  = write_control ? reg_wdata[0] : enable;
  assign manual_now  = write_control ? reg_wdata[2] : manual;

  // FDIV COUNT
  // The count crosses into the reference domain in Gray code through two flops.
  logic [11:0] fdiv_count, fdiv_gray, gray_meta, gray_sync, count_now;

  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) begin
      fdiv_count <= '0;
      fdiv_gray  <= '0;
    end else begin
      fdiv_count <= fdiv_count + 12'd1;
      fdiv_gray  <= (fdiv_count + 12'd1) ^ ((fdiv_count + 12'd1) >> 1);
    end

  function automatic logic [11:0] from_gray(input logic [11:0] gray);
    for (int i = 0; i < 12; i++)
      from_gray[i] = ^(gray >> i);
  endfunction

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count_now <= '0;
    end else begin
      gray_meta <= fdiv_gray;
      gray_sync <= gray_meta;
      count_now <= from_gray(gray_sync);
    end

  // INTEGRAL PATH
  // fine_code is the reference-domain fine code; the fine port follows it on the dither clock
  logic [3:0]  fine_code;
  logic        track, hold_band, pinned, stepped_up, stepped_down, pulling, pull_late;
  logic [3:0]  gain_shift;
  logic [15:0] common_step, step_up, step_down;
  logic [15:0] carry_step [15];
  logic        load_fine, load_accumulator, sequencer_fine, sequencer_accumulator, gear_load;
  logic [3:0]  load_fine_value, sequencer_fine_value;
  logic [17:0] load_accumulator_value, sequencer_accumulator_value, gear_load_value, accumulator;
  logic        open_loop;

  // A carry without a measured step of its own uses the common step
  logic [3:0]  carry_below, correction_carry;
  logic [15:0] entry_up, entry_down, entry_correction, correction_step;

  assign carry_below      = fine_code - 4'd1;
  assign entry_up         = (fine_code == 4'hf) ? 16'd0 : carry_step[fine_code];
  assign entry_down       = (fine_code == 4'h0) ? 16'd0 : carry_step[carry_below];
  assign entry_correction = (correction_carry == 4'hf) ? 16'd0 : carry_step[correction_carry];
  assign step_up          = (entry_up == 16'd0) ? common_step : entry_up;
  assign step_down        = (entry_down == 16'd0) ? common_step : entry_down;
  assign correction_step  = (entry_correction == 16'd0) ? common_step : entry_correction;

  assign load_fine              = sequencer_fine || (write_band && open_loop);
  assign load_fine_value        = sequencer_fine ? sequencer_fine_value : reg_wdata[6:3];
  assign load_accumulator       = sequencer_accumulator || gear_load || (write_accumulator && open_loop);
  assign load_accumulator_value = sequencer_accumulator ? sequencer_accumulator_value
                                : gear_load ? gear_load_value : {reg_wdata, 2'b00};

  integral_path integral (
    .ref_clk                (ref_clk),
    .dither_clk             (dither_clk),
    .rst_n                  (rst_n),
    .track                  (track),
    .hold_band              (hold_band),
    .bb_late                (pulling ? pull_late : bb_late),
    .ki_shift               (gain_shift),
    .step_up                (step_up),
    .step_down              (step_down),
    .load_fine              (load_fine),
    .load_fine_value        (load_fine_value),
    .load_accumulator       (load_accumulator),
    .load_accumulator_value (load_accumulator_value),
    .fine                   (fine_code),
    .accumulator            (accumulator),
    .fine_bank              (fine),
    .integ                  (integ),
    .pinned                 (pinned),
    .stepped_up             (stepped_up),
    .stepped_down           (stepped_down)
  );

  // MEASUREMENT WINDOW
  // One engine serves the searches, the unit size, the averages and the lock windows. The
  // sum is of the accumulator in 6.12, so the average over 2^n cycles is the sum >> (n - 4) in 6.16.
  logic        window_start, window_busy, window_done, window_pinned, window_stepped, window_moved;
  logic [1:0]  window_length;
  logic [11:0] window_left;         // 4095 cycles to go at most
  logic [12:0] window_late;         // up to 4096 decisions
  logic [11:0] window_first, window_count;
  logic [29:0] window_sum;          // 4096 accumulator readings of 18 bits
  logic [21:0] window_average;
  logic        window_silent;       // no fdiv edge in the whole window
  logic        window_balanced;     // late decisions within 3/8 to 5/8 of the window
  logic        window_rising;       // fewer than half late, so the accumulator rose
  logic        window_slewing;      // under 1/32 or over 31/32 late, still slewing

  assign window_average = (window_length == 2'd0) ? window_sum[25:4]
                        : (window_length == 2'd1) ? window_sum[27:6] : window_sum[29:8];
  assign window_silent   = !window_moved;
  assign window_balanced = (window_length == 2'd0) ? window_late >= 13'd96 && window_late <= 13'd160
                         : (window_length == 2'd1) ? window_late >= 13'd384 && window_late <= 13'd640
                         : window_late >= 13'd1536 && window_late <= 13'd2560;
  assign window_rising   = (window_length == 2'd0) ? window_late < 13'd128
                         : (window_length == 2'd1) ? window_late < 13'd512 : window_late < 13'd2048;
  assign window_slewing  = (window_length == 2'd0) ? window_late < 13'd8 || window_late > 13'd248
                         : (window_length == 2'd1) ? window_late < 13'd32 || window_late > 13'd992
                         : window_late < 13'd128 || window_late > 13'd3968;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      window_busy <= 1'b0;
      window_done <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (window_start)
        window_busy <= 1'b1;
      else if (window_busy && window_left == 12'd0) begin
        window_busy <= 1'b0;
        window_done <= 1'b1;
      end
    end

  // Every field below is loaded by window_start and read only at window_done, so none has a reset.
  // A window of 4096 cycles counts 4096 edges in lock, which is 0 in 12 bits, so a silent window is
  // told by window_moved and not by its count.
  always_ff @(negedge ref_clk)
    if (window_start) begin
      window_left    <= (window_length == 2'd0) ? 12'd255 : (window_length == 2'd1) ? 12'd1023 : 12'd4095;
      window_first   <= count_now;
      window_late    <= '0;
      window_sum     <= '0;
      window_pinned  <= 1'b0;
      window_stepped <= 1'b0;
      window_moved   <= 1'b0;
    end else if (window_busy) begin
      window_late    <= window_late + {12'd0, bb_late};
      window_sum     <= window_sum + {12'd0, accumulator};
      window_pinned  <= window_pinned || pinned;
      window_stepped <= window_stepped || stepped_up || stepped_down;
      window_moved   <= window_moved || count_now != window_first;
      if (window_left == 12'd0)
        window_count <= count_now - window_first;
      else
        window_left <= window_left - 12'd1;
    end

  // GAIN GEARS
  // The fast gain holds until the decisions of a 32-cycle window balance, so that a preload
  // error of several codes is slewed out first. The shift then rises by gear_step at the end of
  // each stage of 2^stage_log cycles until it reaches the tracking shift. A window whose
  // decisions balanced ends by loading the accumulator with its mean over the window, which
  // removes the phase of the bang-bang limit cycle that the higher gain left behind. A window
  // that was still slewing, or had a band step in it, ends without the load, because its mean
  // would pull the accumulator back.
  localparam logic [7:0] SETTLE_LOW     = 8'd8;    // late decisions of 32
  localparam logic [7:0] SETTLE_HIGH    = 8'd24;
  localparam logic [4:0] SETTLE_WINDOWS = 5'd31;   // 64 codes of slew at 2^-4

  logic        gear_start, gearing, gear_done, fast_gain, settling, window_stepped_gear;
  logic        stage_end, settle_again, stage_loads;
  logic [7:0]  settle_late, settle_late_next, stage_low, stage_high;   // up to 128 decisions a stage
  logic [6:0]  stage_left;
  logic [4:0]  settle_windows;
  logic [24:0] stage_sum, stage_sum_next;                              // 128 readings of 18 bits
  logic [17:0] stage_mean;
  logic [4:0]  next_shift;

  assign settle_late_next = settle_late + {7'd0, bb_late};
  assign stage_low        = 8'((10'd3 << stage_log) >> 3);
  assign stage_high       = 8'((10'd5 << stage_log) >> 3);
  assign stage_sum_next   = stage_sum + {7'd0, accumulator};
  assign stage_mean       = settling ? 18'(stage_sum_next >> 5) : 18'(stage_sum_next >> stage_log);
  assign next_shift       = {1'b0, gain_shift} + ((gear_step == 3'd0) ? 5'd1 : {2'b00, gear_step});

  assign stage_end    = stage_left == 7'd0;
  assign settle_again = settling && !(settle_late_next >= SETTLE_LOW && settle_late_next <= SETTLE_HIGH)
                        && settle_windows != SETTLE_WINDOWS;
  assign stage_loads  = !window_stepped_gear && !stepped_up && !stepped_down
                        && (settling ? settle_late_next >= SETTLE_LOW && settle_late_next <= SETTLE_HIGH
                                     : settle_late_next >= stage_low && settle_late_next <= stage_high);

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gearing    <= 1'b0;
      gear_done  <= 1'b0;
      gear_load  <= 1'b0;
      settling   <= 1'b0;
      gain_shift <= 4'd11;
    end else begin
      gear_done <= 1'b0;
      gear_load <= 1'b0;
      if (gear_start) begin
        gearing    <= 1'b1;
        settling   <= 1'b1;
        gain_shift <= fast_shift;
      end else if (gearing) begin
        if (stage_end && !settle_again) begin
          settling  <= 1'b0;
          gear_load <= stage_loads;
          if (gain_shift >= tracking_used) begin
            gearing   <= 1'b0;
            gear_done <= 1'b1;
          end else
            gain_shift <= (next_shift > {1'b0, tracking_used}) ? tracking_used : next_shift[3:0];
        end
      end else if (fast_gain)
        gain_shift <= fast_shift;
      else
        gain_shift <= tracking_used;
    end

  // STAGE SUMS
  always_ff @(negedge ref_clk)
    if (gear_start) begin
      settle_late         <= '0;
      settle_windows      <= '0;
      stage_left          <= 7'd31;
      stage_sum           <= '0;
      window_stepped_gear <= 1'b0;
    end else if (gearing) begin
      stage_sum           <= stage_sum_next;
      settle_late         <= settle_late_next;
      window_stepped_gear <= window_stepped_gear || stepped_up || stepped_down;
      if (!stage_end)
        stage_left <= stage_left - 7'd1;
      else begin
        stage_sum           <= '0;
        settle_late         <= '0;
        window_stepped_gear <= 1'b0;
        gear_load_value     <= stage_mean;
        if (settle_again) begin
          settle_windows <= settle_windows + 5'd1;
          stage_left     <= 7'd31;
        end else
          stage_left <= 7'((8'd1 << stage_log) - 8'd1);
      end
    end

  // TRACKING GAIN RULE
  // The tracking shift rises from 0 until KI times the unit count meets the jitter limit. It is
  // found again whenever a unit is measured or the jitter register is written.
  logic        rule_start, rule_done;
  logic [29:0] rule_limit;
  logic [11:0] unit_count;

  assign rule_limit = (30'(jitter) * 30'(JITTER_GAIN)) << rule_shift;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      rule_shift <= '0;
      rule_done  <= 1'b1;
    end else if (rule_start || write_jitter) begin
      rule_shift <= '0;
      rule_done  <= 1'b0;
    end else if (!rule_done) begin
      if (jitter == 8'd0 || unit_count == 12'd0) begin
        rule_shift <= '0;
        rule_done  <= 1'b1;
      end else if ({2'd0, unit_count, 16'd0} <= rule_limit || rule_shift == 4'd15)
        rule_done <= 1'b1;
      else
        rule_shift <= rule_shift + 4'd1;
    end

  // REFERENCE WATCHDOG
  // A flop toggled on every falling ref_clk edge crosses into the dither domain through two flops,
  // as the sigma-delta's code flag does. The dither domain counts its edges since the last toggle
  // it took. The ring runs at 2.5 to 11 GHz, so a reference period holds N = 2.5 to 11 dither edges.
  // The count peaks at N - 1, or N where the synchronizer takes one toggle an edge late, so 11 at
  // the top. A count past 16 keeps 5 edges of margin there and means the reference has
  // stopped, 21 dither edges after its last falling edge (7.6 ns at 11 GHz, 34 ns at 2.5 GHz).
  // The flag then acts at the ports at once, because lock and lol are ref_clk flops that cannot
  // change without the reference. It clears only at the fourth toggle seen after the reference
  // returns, by which time the ref_clk domain has taken it through its own two flops.
  // div_rst clears the count and the flag asynchronously, because the dither clock stops while the
  // dividers are held and a count frozen there would run on after the release.
  // The count is a 9-bit Johnson code, whose 18 states each decode from two bits, so that it meets
  // the 360 ps dither period of the band search's fastest ring at the slow library.
  logic reference_toggle, toggle_meta, toggle_sync, toggle_seen, toggle_new;
  logic watchdog_clear_n, reference_lost, lost_meta, lost_sync;
  logic [8:0] watchdog_count;   // Johnson code
  logic at_lost, at_return;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      reference_toggle <= 1'b0;
    else
      reference_toggle <= !reference_toggle;

  // toggle_new is a flop of its own, a dither edge after the toggle is seen, so that the compare
  // is not in series with the count's next state within the search's 360 ps. It takes only
  // settled flops, never toggle_meta. The count's peak is unchanged and the flag comes one edge later.
  always_ff @(posedge dither_clk or negedge rst_n)
    if (!rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_seen <= 1'b0;
      toggle_new  <= 1'b0;
    end else begin
      toggle_meta <= reference_toggle;
      toggle_sync <= toggle_meta;
      toggle_seen <= toggle_sync;
      toggle_new  <= toggle_sync != toggle_seen;
    end

  assign watchdog_clear_n = rst_n && !div_rst;
  assign at_lost          = watchdog_count[7] && !watchdog_count[6];   // 16 edges
  assign at_return        = watchdog_count[2] && !watchdog_count[3];   // 3 toggles, less one

  // While the flag is set the counter counts the toggles seen instead of the edges
  always_ff @(posedge dither_clk or negedge watchdog_clear_n)
    if (!watchdog_clear_n) begin
      watchdog_count <= '0;
      reference_lost <= 1'b0;
    end else if (!reference_lost) begin
      if (toggle_new)
        watchdog_count <= '0;
      else if (at_lost) begin
        watchdog_count <= '0;
        reference_lost <= 1'b1;
      end else
        watchdog_count <= {watchdog_count[7:0], !watchdog_count[8]};
    end else if (toggle_new) begin
      if (at_return) begin
        watchdog_count <= '0;
        reference_lost <= 1'b0;
      end else
        watchdog_count <= {watchdog_count[7:0], !watchdog_count[8]};
    end

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
    end else begin
      lost_meta <= reference_lost;
      lost_sync <= lost_meta;
    end

  // SEQUENCER
  logic [3:0]  state, phase;
  logic [12:0] wait_left;
  logic        waited;
  logic [1:0]  fail_cause;
  logic        cal_fail, pfd_release, reference_lock, reference_lol;
  logic [11:0] last_count, count_mark;
  logic        go_idle, go_manual, go_start, stepping;

  // searches
  logic [3:0]  search_mask, search_code, search_test;
  logic        have_pass, have_fail, search_pass;
  logic [11:0] pass_count, fail_count;

  // unit size and preset
  logic [11:0] count_fast, count_slow;
  logic [11:0] remainder;
  logic [11:0] quotient;
  logic [3:0]  division_left;
  logic        pinned_seen;

  // step measurement and gain trim
  logic [3:0]  first_band, other_band, tries;
  logic [21:0] first_average, other_average;
  logic        step_void, other_up;
  logic signed [23:0] step_difference;
  logic signed [18:0] shift_measured;   // 6.12, under 64 codes either way
  logic signed [30:0] product;          // shift_measured x unit_count, under 2^30 either way
  logic [26:0] goal_doubled;            // twice the target in product units
  logic [30:0] candidate;               // 11 x product under 2^27
  logic [3:0]  trim_code;
  logic        product_out_of_range;

  // lock detection and step correction
  logic [2:0]  good_windows;
  logic        count_good, count_lost;
  logic [11:0] count_error;
  logic        correcting, correction_armed, correction_up;
  logic [3:0]  correction_windows;
  logic [17:0] correction_after;
  logic signed [23:0] correction_error;
  logic signed [17:0] corrected_step;
  logic [15:0] step_limited;

  assign waited      = wait_left == 13'd0;
  assign open_loop   = state == IDLE || state == CAL_FAIL;
  assign search_test = search_code | search_mask;
  assign search_pass = (state == COARSE_SEARCH) ? window_count <= SEARCH_COUNT : window_count >= SEARCH_COUNT;

  assign count_error = (window_count > SEARCH_COUNT) ? window_count - SEARCH_COUNT : SEARCH_COUNT - window_count;
  assign count_good  = count_error <= 12'd1;
  assign count_lost  = count_error >= 12'd2;

  assign step_difference = other_up ? $signed({2'b00, first_average}) - $signed({2'b00, other_average})
                                    : $signed({2'b00, other_average}) - $signed({2'b00, first_average});

  // A product of 2^27 or more lies past twice any target, so code 0 misses by over half a step
  assign goal_doubled         = {target, 11'd0};
  assign product_out_of_range = product[30] || product == 31'sd0 || product[29:27] != 3'd0;

  assign correction_error = $signed({2'b00, window_average}) - $signed({2'b00, correction_after, 4'd0});
  assign corrected_step   = correction_up ? $signed({2'b00, correction_step}) - 18'(correction_error >>> 7)
                                          : $signed({2'b00, correction_step}) + 18'(correction_error >>> 7);
  assign step_limited     = (corrected_step < 18'sd1024) ? 16'd1024
                          : (corrected_step > 18'sd65535) ? 16'hffff : 16'(corrected_step);

  // MODE CHANGES
  // A start written from manual mode starts calibration, so the idle branch leaves it alone
  assign go_idle   = !enable_now || (state == MANUAL && !manual_now && !start_write);
  assign go_manual = !go_idle && manual_now && (state != MANUAL || ratio_write);
  assign go_start  = !go_idle && !go_manual && !manual_now && (start_write || (ratio_write && !open_loop));
  assign stepping  = !go_idle && !go_manual && !go_start;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state                 <= IDLE;
      phase                 <= '0;
      fail_cause            <= '0;
      cal_fail              <= 1'b0;
      reference_lock        <= 1'b0;
      reference_lol         <= 1'b0;
      pump_en               <= 1'b0;
      pump_cal              <= 1'b0;
      div_rst               <= 1'b1;
      pfd_release           <= 1'b0;
      ratio                 <= 2'd2;
      coarse                <= 3'd4;
      icp                   <= 4'd8;
      common_step           <= DESIGN_STEP;
      for (int k = 0; k < 15; k++)
        carry_step[k] <= '0;
      track                 <= 1'b0;
      hold_band             <= 1'b0;
      fast_gain             <= 1'b0;
      gear_start            <= 1'b0;
      window_start          <= 1'b0;
      window_length         <= '0;
      sequencer_fine        <= 1'b0;
      sequencer_accumulator <= 1'b0;
      last_count            <= '0;
      search_mask           <= '0;
      search_code           <= '0;
      have_pass             <= 1'b0;
      have_fail             <= 1'b0;
      unit_count            <= '0;
      rule_start            <= 1'b0;
      pinned_seen           <= 1'b0;
      tries                 <= '0;
      shift_measured        <= '0;
      good_windows          <= '0;
      pulling               <= 1'b0;
      pull_late             <= 1'b0;
      correcting            <= 1'b0;
    end else begin
      gear_start            <= 1'b0;
      window_start          <= 1'b0;
      sequencer_fine        <= 1'b0;
      sequencer_accumulator <= 1'b0;
      rule_start            <= 1'b0;
      if (window_done)
        last_count <= window_count;

      // The ratio follows its register only while the dividers are held
      if (div_rst)
        ratio <= ratio_request;

      // SOFTWARE WRITES
      if (write_band && open_loop)
        coarse <= reg_wdata[2:0];
      if (write_trim && (open_loop || state == MANUAL || state == TRACK))
        icp <= reg_wdata[3:0];
      if (write_step && (open_loop || state == MANUAL || state == TRACK))
        common_step <= reg_wdata;
      if (write_carry && (open_loop || state == MANUAL || state == TRACK))
        carry_step[reg_addr[3:0]] <= reg_wdata;
      if (write_status && reg_wdata[5])
        reference_lol <= 1'b0;

      if (go_idle) begin
        state          <= IDLE;
        div_rst        <= 1'b1;
        pump_en        <= 1'b0;
        pump_cal       <= 1'b0;
        pfd_release    <= 1'b0;
        track          <= 1'b0;
        hold_band      <= 1'b0;
        fast_gain      <= 1'b0;
        pulling        <= 1'b0;
        reference_lock <= 1'b0;
      end else if (go_manual) begin
        state          <= MANUAL;
        phase          <= 4'd0;
        div_rst        <= 1'b1;
        pump_en        <= 1'b0;
        pump_cal       <= 1'b0;
        pfd_release    <= 1'b0;
        track          <= 1'b0;
        hold_band      <= 1'b0;
        fast_gain      <= 1'b0;
        pulling        <= 1'b0;
        reference_lock <= 1'b0;
      end else if (go_start) begin
        state                 <= RESET;
        phase                 <= 4'd0;
        div_rst               <= 1'b1;
        pump_en               <= 1'b0;
        pump_cal              <= 1'b0;
        pfd_release           <= 1'b0;
        track                 <= 1'b0;
        hold_band             <= 1'b0;
        fast_gain             <= 1'b0;
        pulling               <= 1'b0;
        reference_lock        <= 1'b0;
        cal_fail              <= 1'b0;
        fail_cause            <= '0;
        common_step           <= DESIGN_STEP;
        for (int k = 0; k < 15; k++)
          carry_step[k] <= '0;
        coarse                <= 3'd4;
        sequencer_fine        <= 1'b1;
        sequencer_accumulator <= 1'b1;
      end else
        case (state)

          // MANUAL CLOSED LOOP
          // Dividers start from reset with the ratio applied, the pump settles with the PFD
          // held, and the loop closes at the first divided edge. A window without that edge
          // sets lol, and the wait goes on.
          MANUAL:
            case (phase)
              4'd0:
                if (waited) begin
                  div_rst       <= 1'b0;
                  pump_en       <= 1'b1;
                  window_length <= 2'd0;
                  window_start  <= 1'b1;
                  phase         <= 4'd1;
                end
              4'd1: begin
                if (window_done)
                  reference_lol <= 1'b1;
                if (waited && count_now != count_mark) begin
                  pfd_release   <= 1'b1;
                  track         <= 1'b1;
                  good_windows  <= '0;
                  window_length <= 2'd0;
                  window_start  <= 1'b1;
                  phase         <= 4'd2;
                end
              end
              default: begin
                if (!window_busy && !window_start) begin
                  window_length <= 2'd0;
                  window_start  <= 1'b1;
                end
                if (window_done) begin
                  good_windows <= count_good ? ((good_windows == 3'd4) ? 3'd4 : good_windows + 3'd1) : 3'd0;
                  if (count_lost) begin
                    reference_lock <= 1'b0;
                    reference_lol  <= 1'b1;
                  end else if (count_good && window_balanced && good_windows >= 3'd3)
                    reference_lock <= 1'b1;
                end
                if (pinned) begin
                  reference_lock <= 1'b0;
                  reference_lol  <= 1'b1;
                end
              end
            endcase

          // BIAS AND DIVIDER START
          RESET:
            if (waited) begin
              div_rst <= 1'b0;
              state   <= DIVIDER_START;
            end

          DIVIDER_START:
            if (count_now != count_mark) begin
              state       <= COARSE_SEARCH;
              phase       <= 4'd0;
              search_mask <= 4'b0100;
              search_code <= '0;
              have_pass   <= 1'b0;
              have_fail   <= 1'b0;
            end else if (waited) begin
              state      <= CAL_FAIL;
              fail_cause <= FAIL_FDIV;
            end

          // BAND SEARCH
          // Binary search with the integral bank at mid code and the pump off. The ring gets
          // faster with the coarse code and slower with the fine code. The last passing and
          // the last failing test are the two codes around the target, and the nearer is kept.
          COARSE_SEARCH, FINE_SEARCH:
            case (phase)
              4'd0: begin
                if (state == COARSE_SEARCH)
                  coarse <= search_test[2:0];
                else
                  sequencer_fine <= 1'b1;
                phase <= 4'd1;
              end
              4'd1:
                if (waited) begin
                  window_length <= 2'd0;
                  window_start  <= 1'b1;
                  phase         <= 4'd2;
                end
              4'd2:
                if (window_done) begin
                  if (window_silent) begin
                    state      <= CAL_FAIL;
                    fail_cause <= FAIL_FDIV;
                  end else begin
                    if (search_pass) begin
                      search_code <= search_test;
                      have_pass   <= 1'b1;
                    end else
                      have_fail <= 1'b1;
                    search_mask <= search_mask >> 1;
                    phase       <= (search_mask == 4'b0001) ? 4'd3 : 4'd0;
                  end
                end
              default:
                if (state == COARSE_SEARCH) begin
                  if (have_pass && have_fail && fail_count - SEARCH_COUNT < SEARCH_COUNT - pass_count)
                    coarse <= search_code[2:0] + 3'd1;
                  else
                    coarse <= search_code[2:0];
                  state       <= FINE_SEARCH;
                  phase       <= 4'd0;
                  search_mask <= 4'b1000;
                  search_code <= '0;
                  have_pass   <= 1'b0;
                  have_fail   <= 1'b0;
                end else begin
                  sequencer_fine <= 1'b1;
                  state          <= UNIT_SIZE;
                  phase          <= 4'd0;
                end
            endcase

          // UNIT SIZE
          // Counts over 1024 cycles at integral codes 0 (fastest) and 63
          UNIT_SIZE:
            case (phase)
              4'd0, 4'd3: begin
                sequencer_accumulator <= 1'b1;
                phase                 <= phase + 4'd1;
              end
              4'd1, 4'd4:
                if (waited) begin
                  window_length <= 2'd1;
                  window_start  <= 1'b1;
                  phase         <= phase + 4'd1;
                end
              4'd2, 4'd5:
                if (window_done) begin
                  if (window_silent) begin
                    state      <= CAL_FAIL;
                    fail_cause <= FAIL_FDIV;
                  end else if (phase == 4'd2)
                    phase <= 4'd3;
                  else begin
                    unit_count <= count_fast - window_count;
                    phase      <= 4'd6;
                  end
                end
              default:
                if (count_fast <= count_slow || (count_fast < UNIT_COUNT && fine_code == 4'd0)
                    || (count_slow > UNIT_COUNT && fine_code == 4'd15)) begin
                  state      <= CAL_FAIL;
                  fail_cause <= FAIL_BAND;
                end else begin
                  state      <= PRESET;
                  phase      <= 4'd0;
                  rule_start <= 1'b1;
                end
            endcase

          // ACCUMULATOR PRESET
          // The accumulator starts at 63 (count_fast - 1024) / unit_count by restoring division.
          PRESET:
            if (division_left == 4'd0 && rule_done && !rule_start) begin
              sequencer_accumulator <= 1'b1;
              pump_en               <= 1'b1;
              state                 <= ACQUIRE;
              phase                 <= 4'd0;
            end

          // ACQUISITION
          // The pump settles with the PFD held, then the loop closes at the fast gain with band
          // stepping free. Pinned at a rail in the second half means the target is in no band,
          // and a count that never moved means fdiv was lost.
          ACQUIRE:
            case (phase)
              4'd0:
                if (waited) begin
                  pfd_release <= 1'b1;
                  track       <= 1'b1;
                  fast_gain   <= 1'b1;
                  pinned_seen <= 1'b0;
                  phase       <= 4'd1;
                end
              4'd1: begin
                if (wait_left < ACQUIRE_CYCLES / 2 && pinned)
                  pinned_seen <= 1'b1;
                if (waited) begin
                  if (count_now == count_mark) begin
                    state      <= CAL_FAIL;
                    fail_cause <= FAIL_FDIV;
                  end else if (pinned_seen) begin
                    state      <= CAL_FAIL;
                    fail_cause <= FAIL_BAND;
                  end else begin
                    fast_gain  <= 1'b0;
                    gear_start <= 1'b1;
                    phase      <= 4'd2;
                  end
                end
              end
              default:
                if (gear_done) begin
                  state <= GAIN_TRIM;
                  phase <= 4'd0;
                  tries <= '0;
                end
            endcase

          // GAIN TRIM
          // In the band that the search centred, pump_cal lifts vprop by Ical x R and the settled
          // accumulator rises by the shift. Shift times unit count times the Icp/Ical ratio of each
          // code is compared with the target. Band stepping is held. An average that pinned, or
          // whose decisions were nearly all of one sign because the accumulator was still slewing,
          // repeats the trim once in the neighbouring band toward which it moved.
          GAIN_TRIM:
            case (phase)
              4'd0: begin
                hold_band     <= 1'b1;
                window_length <= average_select;
                window_start  <= 1'b1;
                phase         <= 4'd1;
              end
              4'd1, 4'd3:
                if (window_done) begin
                  if (window_silent) begin
                    pump_cal   <= 1'b0;
                    state      <= CAL_FAIL;
                    fail_cause <= FAIL_FDIV;
                  end else if (window_pinned || window_slewing) begin
                    pump_cal <= 1'b0;
                    if (tries != 4'd0) begin
                      state      <= CAL_FAIL;
                      fail_cause <= FAIL_TRIM;
                    end else begin
                      tries                 <= 4'd1;
                      sequencer_fine        <= 1'b1;
                      sequencer_accumulator <= 1'b1;
                      gear_start            <= 1'b1;
                      phase                 <= 4'd4;
                    end
                  end else if (phase == 4'd1) begin
                    pump_cal   <= 1'b1;
                    gear_start <= 1'b1;
                    phase      <= 4'd2;
                  end else begin
                    shift_measured <= 19'(($signed({2'b00, window_average}) - $signed({2'b00, first_average})) >>> 4);
                    pump_cal       <= 1'b0;
                    phase          <= 4'd5;
                  end
                end
              4'd2:
                if (gear_done) begin
                  window_length <= average_select;
                  window_start  <= 1'b1;
                  phase         <= 4'd3;
                end
              4'd4:
                if (gear_done)
                  phase <= 4'd0;

              // The product takes one bit of unit_count a cycle, most significant first
              4'd5:
                if (trim_code == 4'd0)
                  phase <= 4'd6;
              4'd6:
                if (product_out_of_range) begin
                  state      <= CAL_FAIL;
                  fail_cause <= FAIL_TRIM;
                end else
                  phase <= 4'd7;

              // Code c is nearest the target while (11 + 2c) product < 2 target <= (13 + 2c) product.
              // Below 11 product or above 43 product, half a step past either end, no code meets it.
              4'd7:
                if (candidate > 31'(goal_doubled)) begin
                  state      <= CAL_FAIL;
                  fail_cause <= FAIL_TRIM;
                end else
                  phase <= 4'd8;
              default:
                if (candidate < 31'(goal_doubled)) begin
                  if (trim_code == 4'd15) begin
                    state      <= CAL_FAIL;
                    fail_cause <= FAIL_TRIM;
                  end
                end else begin
                  state <= STEP_MEASURE;
                  phase <= 4'd0;
                end
            endcase

          // STEP MEASUREMENT
          // The trim's base average at fine k is the first reading, and the trim code found is
          // held back until the second. The second is taken at the
          // neighbour that keeps the accumulator inside 0 to 63, preloaded from the base average
          // by the stored step. A pinned accumulator voids the measurement, and the loop returns
          // to fine k.
          STEP_MEASURE:
            case (phase)
              4'd0: begin
                sequencer_fine        <= 1'b1;
                sequencer_accumulator <= 1'b1;
                gear_start            <= 1'b1;
                phase                 <= 4'd1;
              end
              4'd1:
                if (gear_done) begin
                  window_length <= 2'd0;
                  window_start  <= 1'b1;
                  phase         <= 4'd2;
                end
              4'd2:
                if (window_done) begin
                  if (window_silent) begin
                    state      <= CAL_FAIL;
                    fail_cause <= FAIL_FDIV;
                  end else
                    phase <= 4'd3;
                end
              default: begin
                // 6.16 difference rounded to the 6.10 step
                if (!step_void && step_difference > 24'sd0 && step_difference < 24'sd64 <<< 16) begin
                  common_step <= 16'((step_difference + 24'sd32) >>> 6);
                  carry_step[other_up ? first_band : other_band] <= 16'((step_difference + 24'sd32) >>> 6);
                end else begin
                  sequencer_fine        <= 1'b1;
                  sequencer_accumulator <= 1'b1;
                  gear_start            <= 1'b1;
                end
                // The new trim moves vprop through the PFD-pump offset, so it is applied only
                // after both readings. The gear back to the tracking gain runs on into the first
                // lock window.
                icp          <= trim_code;
                hold_band    <= 1'b0;
                good_windows <= '0;
                correcting   <= 1'b0;
                state        <= TRACK;
                phase        <= 4'd0;
              end
            endcase

          // CLOSED LOOP AND LOCK
          // Lock after four windows within one count of 256 and a balanced last window. lol on
          // a count error of two, or pinned with no band left, never on a run of equal decisions.
          // A count error also starts a frequency pull: the accumulator moves at the fast gain in
          // the direction that the count gives, since the BBPD alone has no sense of frequency
          // once cycles slip, until a window counts within one.
          TRACK: begin
            if (!window_busy && !window_start) begin
              window_length <= 2'd0;
              window_start  <= 1'b1;
            end
            if (window_done) begin
              good_windows <= count_good ? ((good_windows == 3'd4) ? 3'd4 : good_windows + 3'd1) : 3'd0;
              if (count_lost) begin
                reference_lock <= 1'b0;
                reference_lol  <= 1'b1;
                pulling        <= 1'b1;
                pull_late      <= window_count < SEARCH_COUNT;
                fast_gain      <= 1'b1;
              end else begin
                if (count_good && window_balanced && good_windows >= 3'd3)
                  reference_lock <= 1'b1;
                if (pulling) begin
                  pulling    <= 1'b0;
                  fast_gain  <= 1'b0;
                  gear_start <= 1'b1;
                end
              end
            end
            if (pinned) begin
              reference_lock <= 1'b0;
              reference_lol  <= 1'b1;
            end

            // STORED STEP CORRECTION
            // After each band step the first balanced window that starts after it gives the
            // step's error, and half of it corrects the carry's own step. The common step takes
            // the same value, because the steps in integral codes move together with temperature,
            // and the carry that a ramp crosses next is nearer its neighbour's latest step than
            // the one measured at calibration.
            if (stepped_up || stepped_down)
              correcting <= 1'b1;
            else if (window_done && correcting) begin
              if (count_lost || (correction_armed && (window_stepped || window_pinned)))
                correcting <= 1'b0;
              else if (correction_armed && (window_balanced || correction_windows == CORRECTION_WINDOWS)) begin
                carry_step[correction_carry] <= step_limited;
                common_step                  <= step_limited;
                correcting                   <= 1'b0;
              end
            end
          end

          // CALIBRATION FAILURE
          CAL_FAIL: begin
            cal_fail       <= 1'b1;
            reference_lol  <= 1'b1;
            reference_lock <= 1'b0;
            pump_en        <= 1'b0;
            pump_cal       <= 1'b0;
            div_rst        <= 1'b1;
            pfd_release    <= 1'b0;
            track          <= 1'b0;
            hold_band      <= 1'b0;
            fast_gain      <= 1'b0;
          end

          default: ;
        endcase

      // A reference loss seen by the watchdog clears lock and sets the sticky lol
      if (lost_sync) begin
        reference_lock <= 1'b0;
        reference_lol  <= 1'b1;
      end
    end

  // SEQUENCER DATA
  // Every field here is loaded on the way into the step that reads it, in manual mode as in
  // calibration, so none has a reset.
  always_ff @(negedge ref_clk) begin
    if (!waited)
      wait_left <= wait_left - 13'd1;

    if (go_manual)
      wait_left <= MANUAL_HOLD;
    else if (go_start) begin
      wait_left                   <= BIAS_CYCLES;
      sequencer_fine_value        <= 4'd8;
      sequencer_accumulator_value <= 18'd32 << 12;
    end else if (stepping)
      case (state)
        MANUAL:
          if (phase == 4'd0 && waited) begin
            count_mark <= count_now;
            wait_left  <= {5'd0, pump_wait};
          end

        RESET:
          if (waited) begin
            count_mark <= count_now;
            wait_left  <= EDGE_TIMEOUT;
          end

        COARSE_SEARCH, FINE_SEARCH:
          case (phase)
            4'd0: begin
              sequencer_fine_value <= search_test;
              wait_left            <= COUNT_SETTLE;
            end
            4'd2:
              if (window_done) begin
                if (search_pass)
                  pass_count <= window_count;
                else
                  fail_count <= window_count;
              end
            4'd3:
              if (state == FINE_SEARCH) begin
                if (have_pass && have_fail && SEARCH_COUNT - fail_count < pass_count - SEARCH_COUNT)
                  sequencer_fine_value <= search_code + 4'd1;
                else
                  sequencer_fine_value <= search_code;
              end
            default: ;
          endcase

        UNIT_SIZE:
          case (phase)
            4'd0, 4'd3: begin
              sequencer_accumulator_value <= (phase == 4'd0) ? 18'd0 : 18'd63 << 12;
              wait_left                   <= COUNT_SETTLE;
            end
            4'd2:
              if (window_done)
                count_fast <= window_count;
            4'd5:
              if (window_done)
                count_slow <= window_count;
            4'd6: begin
              remainder <= count_fast - UNIT_COUNT;
              // The integral bank alone reaches the target only between the two counts
              if (count_fast <= UNIT_COUNT) begin
                quotient      <= '0;
                division_left <= '0;
              end else if (count_fast - UNIT_COUNT >= unit_count) begin
                quotient      <= 12'hfff;
                division_left <= '0;
              end else begin
                quotient      <= '0;
                division_left <= 4'd12;
              end
            end
            default: ;
          endcase

        PRESET:
          if (division_left != 4'd0) begin
            division_left <= division_left - 4'd1;
            if ({remainder, 1'b0} >= {1'b0, unit_count}) begin
              remainder <= 12'({remainder, 1'b0} - {1'b0, unit_count});
              quotient  <= {quotient[10:0], 1'b1};
            end else begin
              remainder <= {remainder[10:0], 1'b0};
              quotient  <= {quotient[10:0], 1'b0};
            end
          end else if (rule_done && !rule_start) begin
            sequencer_accumulator_value <= {quotient, 6'd0} - {6'd0, quotient};
            wait_left                   <= {5'd0, pump_wait};
          end

        ACQUIRE:
          if (phase == 4'd0 && waited) begin
            count_mark <= count_now;
            wait_left  <= ACQUIRE_CYCLES;
          end

        GAIN_TRIM:
          case (phase)
            4'd1, 4'd3:
              if (window_done && !window_silent) begin
                if (window_pinned || window_slewing) begin
                  // toward the rail that the decisions drive the accumulator to
                  if ((window_rising && fine_code != 4'd15) || fine_code == 4'd0) begin
                    sequencer_fine_value        <= fine_code + 4'd1;
                    sequencer_accumulator_value <= (accumulator > {step_up, 2'd0}) ? accumulator - {step_up, 2'd0} : 18'd0;
                  end else begin
                    sequencer_fine_value        <= fine_code - 4'd1;
                    sequencer_accumulator_value <= ({1'b0, accumulator} + {1'b0, step_down, 2'd0} > 19'h3ffff)
                                                   ? 18'h3ffff : accumulator + {step_down, 2'd0};
                  end
                end else if (phase == 4'd1) begin
                  first_average <= window_average;
                  first_band    <= fine_code;
                end else begin
                  product   <= '0;
                  trim_code <= 4'd11;
                end
              end
            4'd5: begin
              product <= (product <<< 1) + (unit_count[trim_code] ? 31'(shift_measured) : 31'sd0);
              if (trim_code != 4'd0)
                trim_code <= trim_code - 4'd1;
            end
            4'd6:
              candidate <= 31'({product[26:0], 3'd0}) + 31'({product[26:0], 1'd0}) + 31'(product[26:0]);
            4'd7: begin
              candidate <= candidate + 31'({product[26:0], 1'd0});
              trim_code <= 4'd0;
            end
            4'd8:
              if (candidate < 31'(goal_doubled) && trim_code != 4'd15) begin
                candidate <= candidate + 31'({product[26:0], 1'd0});
                trim_code <= trim_code + 4'd1;
              end
            default: ;
          endcase

        STEP_MEASURE:
          case (phase)
            4'd0:
              if ((first_average >= 22'd32 << 16 && fine_code != 4'd15) || fine_code == 4'd0) begin
                other_up                    <= 1'b1;
                other_band                  <= fine_code + 4'd1;
                sequencer_fine_value        <= fine_code + 4'd1;
                sequencer_accumulator_value <= (first_average[21:4] > {step_up, 2'd0})
                                               ? first_average[21:4] - {step_up, 2'd0} : 18'd0;
              end else begin
                other_up                    <= 1'b0;
                other_band                  <= fine_code - 4'd1;
                sequencer_fine_value        <= fine_code - 4'd1;
                sequencer_accumulator_value <= ({1'b0, first_average[21:4]} + {1'b0, step_down, 2'd0} > 19'h3ffff)
                                               ? 18'h3ffff : first_average[21:4] + {step_down, 2'd0};
              end
            4'd2:
              if (window_done) begin
                other_average <= window_average;
                step_void     <= window_pinned;
              end
            4'd3: begin
              sequencer_fine_value        <= first_band;
              sequencer_accumulator_value <= first_average[21:4];
            end
            default: ;
          endcase

        TRACK:
          if (stepped_up || stepped_down) begin
            correction_armed   <= 1'b0;
            correction_windows <= '0;
            correction_up      <= stepped_up;
            correction_carry   <= stepped_up ? fine_code - 4'd1 : fine_code;
            correction_after   <= accumulator;
          end else if (window_done && correcting && !count_lost) begin
            if (!correction_armed)
              correction_armed <= 1'b1;
            else if (!window_stepped && !window_pinned && !window_balanced
                     && correction_windows != CORRECTION_WINDOWS)
              correction_windows <= correction_windows + 4'd1;
          end

        default: ;
      endcase
  end

  assign pfd_rst = !pfd_release;

  // STARVING BIAS SETTLE SWITCH
  // Opened, the ring's vstn filter takes about 100 us to settle. Its switch is therefore closed from reset
  // until the loop tracks, and again for SETTLE_CYCLES after a coarse change, which loads the filter with
  // the new legs' footer gates.
  logic        settle_hold;
  logic [2:0]  coarse_before;
  logic [10:0] settle_left;

  assign settle_hold = !(state == MANUAL || state == TRACK) || coarse != coarse_before;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      coarse_before <= 3'd4;
      settle_left   <= SETTLE_CYCLES;
      stn_settle    <= 1'b1;
    end else begin
      coarse_before <= coarse;
      if (settle_hold)
        settle_left <= SETTLE_CYCLES;
      else if (settle_left != 11'd0)
        settle_left <= settle_left - 11'd1;
      stn_settle <= settle_hold || settle_left != 11'd0;
    end

  // LOCK OUTPUTS
  assign lock = reference_lock && !reference_lost;
  assign lol  = reference_lol || reference_lost;

  // REGISTER READ
  logic        carry_address;
  logic [15:0] carry_read, accumulator_read, shift_read;

  assign carry_address    = reg_addr[4];
  assign carry_read       = (reg_addr[3:0] == 4'hf) ? 16'd0 : carry_step[reg_addr[3:0]];
  assign accumulator_read = accumulator[17:2];
  assign shift_read       = shift_measured[17:2];

  always_comb
    if (carry_address)
      reg_rdata = carry_read;
    else
      case (reg_addr)
        CONTROL:     reg_rdata = {7'd0, fast_shift, ratio_request, manual, 1'b0, enable};
        STATUS:      reg_rdata = {5'd0, stn_settle, fail_cause, pinned, cal_fail, lol, lock, state};
        BAND:        reg_rdata = {9'd0, fine_code, coarse};
        TRIM:        reg_rdata = {12'd0, icp};
        STEP:        reg_rdata = common_step;
        ACCUMULATOR: reg_rdata = accumulator_read;
        LAST_COUNT:  reg_rdata = {4'd0, last_count};
        TRACKING:    reg_rdata = {4'd0, tracking_used, 4'd0, tracking_shift};
        JITTER:      reg_rdata = {8'd0, jitter};
        TIMING:      reg_rdata = {gear_step, stage_log, average_select, pump_wait};
        UNIT:        reg_rdata = {4'd0, unit_count};
        SHIFT:       reg_rdata = shift_read;
        TARGET:      reg_rdata = target;
        default:     reg_rdata = 16'd0;
      endcase

endmodule
