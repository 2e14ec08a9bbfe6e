// Self-checking bench of anktune_ctrl closed around the loop model, one case a run.
module logic_bench;

  timeunit 1ps;
  timeprecision 1fs;

  localparam logic [4:0] CONTROL = 5'd0, STATUS = 5'd1, BAND = 5'd2, TRIM = 5'd3, STEP = 5'd4;
  localparam logic [4:0] ACCUMULATOR = 5'd5, TRACKING = 5'd7, JITTER = 5'd8, TIMING = 5'd9, TARGET = 5'd12;
  localparam logic [4:0] CARRY = 5'd16;
  localparam logic [3:0] IDLE = 4'd0, MANUAL_STATE = 4'd1, RESET = 4'd2, DIVIDER_START = 4'd3, UNIT_SIZE = 4'd6;
  localparam logic [3:0] PRESET = 4'd7, STEP_MEASURE = 4'd9, TRACK = 4'd11, CAL_FAIL = 4'd12;
  localparam int LOCK_BIT = 4, LOL_BIT = 5;  // of STATUS
  localparam real REFERENCE = 250.0e6;
  localparam int COLD_LIMIT = 10000;        // 40 us
  localparam real STEP_TOLERANCE = 0.25;    // codes
  localparam real RAMP_RATE = 1.0e4;        // C/s
  localparam int LOSS_EDGES = 24;           // dither edges from the last reference edge to a flagged loss

  // DUT AND MODEL
  logic        ref_clk, model_fdiv, fdiv, bb_late;
  logic        rst_n = 1'b0;
  logic [2:0]  coarse;
  logic [3:0]  fine_bank, icp;
  logic [63:0] integ;
  logic        pump_en, pump_cal, div_rst, pfd_rst, lock, lol, stn_settle;
  logic [1:0]  ratio;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we, noise_en;
  real         temperature;
  bit          stuck;           // breaks the divided clock on its way to the logic

  assign fdiv = model_fdiv && !stuck;

  // The chip's reset holds the dividers and the PFD too, so that the model sees them held from
  // time 0, before the logic's flops have taken their reset values.
  logic held_dividers, held_pfd;
  assign held_dividers = div_rst || !rst_n;
  assign held_pfd      = pfd_rst || !rst_n;

  // The model takes the codes that the logic hands to it, so the bench's fine is the logic's
  // reference-domain code. The dither clock runs only in the cases that set model.dither_edges,
  // where the logic's dither domain must see it, and is low elsewhere.
  logic        dither_clk;
  logic [3:0]  fine;
  logic [17:0] accumulator;
  assign fine        = ctrl.fine_code;
  assign accumulator = ctrl.accumulator;
  assign dither_clk  = model.dither_clk;

  anktune_ctrl ctrl (
    .ref_clk, .fdiv, .dither_clk, .bb_late, .rst_n,
    .coarse, .fine (fine_bank), .integ, .icp, .pump_en, .pump_cal, .ratio, .div_rst, .pfd_rst,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .lock, .lol, .stn_settle
  );

  anktune_model model (
    .coarse, .fine, .accumulator, .icp, .pump_en, .pump_cal, .ratio, .div_rst (held_dividers), .pfd_rst (held_pfd),
    .temperature, .noise_en,
    .ref_clk, .fdiv (model_fdiv), .bb_late
  );

  // SEQUENCE LOG
  always @(ctrl.state)
    if (rst_n)
      $display("%0.3f us: state %0d, band %0d/%0d, accumulator %0.3f, trim %0d, fail cause %0d", $realtime / 1.0e6,
               ctrl.state, coarse, fine, ctrl.accumulator / 4096.0, icp, ctrl.fail_cause);

  always @(ctrl.phase)
    if ($test$plusargs("debug") && (ctrl.state == STEP_MEASURE || ctrl.state == 4'd10))
      $display("%0.3f us:   phase %0d fine %0d acc %0.3f first %0.3f other %0.3f void %0d shift %0.3f late %0d", $realtime / 1.0e6,
               ctrl.phase, fine, ctrl.accumulator / 4096.0, ctrl.first_average / 65536.0, ctrl.other_average / 65536.0,
               ctrl.step_void, ctrl.shift_measured / 4096.0, ctrl.window_late);

  // CHECKS
  int failures, cal_fail_cases;
  string case_name;

  task automatic check(input bit condition, input string what);
    if (condition)
      $display("check %s: pass", what);
    else begin
      failures++;
      $display("check %s: FAIL", what);
    end
  endtask

  // The ratio may reach the dividers only while they are held
  int ratio_violations;
  always @(ratio)
    if (!div_rst && rst_n)
      ratio_violations++;

  // REGISTER PORT
  // Writes are held over one falling edge, where the logic samples them
  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] data);
    @(posedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  int ratio_code, n;

  function automatic logic [15:0] control_word(input int code, input bit manual, input bit start);
    return 16'((4 << 5) | (code << 3) | (int'(manual) << 2) | (int'(start) << 1) | 1);
  endfunction

  // Cold start from the start write; returns the cycles to lock, or -1 after a limit or cal_fail
  task automatic cold_start(input int code, input int limit, output int taken);
    write_register(CONTROL, control_word(code, 1'b0, 1'b1));
    taken = -1;
    for (int k = 0; k < limit; k++) begin
      @(posedge ref_clk);
      if (lock) begin
        taken = k + 2;
        return;
      end
      if (ctrl.state == CAL_FAIL)
        return;
    end
  endtask

  task automatic wait_state(input logic [3:0] state, input int limit, output int taken);
    taken = -1;
    for (int k = 0; k < limit; k++) begin
      @(posedge ref_clk);
      if (ctrl.state == state) begin
        taken = k;
        return;
      end
    end
  endtask

  // MODEL FIGURES
  // The static tuning curve as a share of the band frequency, as the model interpolates it
  function automatic real tuning_share(input real v);
    int i;
    i = 0;
    while (i < model.kvco_points - 2 && v > model.kvco_v[i + 1])
      i++;
    return model.kvco_share[i] + (model.kvco_share[i + 1] - model.kvco_share[i]) * (v - model.kvco_v[i])
           / (model.kvco_v[i + 1] - model.kvco_v[i]);
  endfunction

  // Drift ratio of band (c, k) at t, from the model's rows of the nearest fine code
  function automatic real drift_ratio(input int c, input int k, input real t);
    int best, distance, gap;
    real low_t, high_t, low_r, high_r;
    best = -1;
    distance = 16;
    for (int i = 0; i < model.drift_rows; i++)
      if (model.drift_coarse[i] == c) begin
        gap = model.drift_fine[i] > k ? model.drift_fine[i] - k : k - model.drift_fine[i];
        if (gap < distance) begin
          distance = gap;
          best = model.drift_fine[i];
        end
      end
    low_t = -1.0e9;
    high_t = 1.0e9;
    low_r = 0.0;
    high_r = 0.0;
    for (int i = 0; i < model.drift_rows; i++)
      if (model.drift_coarse[i] == c && model.drift_fine[i] == best) begin
        if (model.drift_temp[i] <= t && model.drift_temp[i] > low_t) begin
          low_t = model.drift_temp[i];
          low_r = model.drift_ratio[i];
        end
        if (model.drift_temp[i] >= t && model.drift_temp[i] < high_t) begin
          high_t = model.drift_temp[i];
          high_r = model.drift_ratio[i];
        end
      end
    if (best < 0 || low_t < -1.0e8 || high_t > 1.0e8)
      return -1.0;
    if (high_t == low_t)
      return low_r;
    return low_r + (high_r - low_r) * (t - low_t) / (high_t - low_t);
  endfunction

  // Temperature at which band (c, k) locks with the accumulator at code, by bisection; -1000 if none
  function automatic real temperature_for(input int c, input int k, input real code);
    real needed, low, high, middle;
    needed = real'(n) * REFERENCE / (model.band_frequency(c, k, code) * (1.0 + model.kvco_scale * tuning_share(model.vcm)));
    low = -40.0;
    high = 125.0;
    if (drift_ratio(c, k, low) < needed || drift_ratio(c, k, high) > needed)
      return -1000.0;
    repeat (60) begin
      middle = (low + high) / 2;
      if (drift_ratio(c, k, middle) > needed)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2;
  endfunction

  // Continuous trim code that meets the target for the shift that pump_cal really gives:
  // the logic compares (6 + code) x shift x unit count with the target, and shift x unit count
  // is the calibration's frequency step over fref N / 64512.
  function automatic real ideal_code();
    real step_hz, product;
    step_hz = model.base * model.kvco_scale
              * (tuning_share(model.vcm + model.cal_current * model.r_ohm) - tuning_share(model.vcm));
    product = step_hz * 64512.0 / (real'(n) * REFERENCE);
    return real'(ctrl.target) / 4.0 / product - 6.0;
  endfunction

  function automatic real ideal_accumulator(input logic [3:0] band);
    return model.band_units(int'(coarse), int'(band),
                            real'(n) * REFERENCE / (1.0 + model.kvco_scale * tuning_share(model.vprop)));
  endfunction

  // The accumulator shift that pump_cal should give in the band of the trim, with the band's unit in
  // frequency taken where the ring runs
  function automatic real true_shift();
    real period_unit, unit;
    period_unit = (1.0 / model.band_f63[coarse][ctrl.first_band] - 1.0 / model.band_f0[coarse][ctrl.first_band]) / 63.0;
    unit = model.base ** 2 * period_unit / drift_ratio(int'(coarse), int'(ctrl.first_band), temperature);
    return model.base * model.kvco_scale
           * (tuning_share(model.vcm + model.cal_current * model.r_ohm) - tuning_share(model.vcm)) / unit;
  endfunction

  real worst_trim_error;

  task automatic judge_trim();
    real ideal, error_pct, slope;
    ideal = ideal_code();
    error_pct = 100.0 * ((real'(icp) - ideal) > 0 ? real'(icp) - ideal : ideal - real'(icp)) / (6.0 + ideal);
    slope = model.base * model.kvco_scale * (tuning_share(model.vcm + 0.025) - tuning_share(model.vcm - 0.025)) / 0.05;
    $display("trim %0d, ideal %0.2f, error %0.2f%%, crossover %0.2f MHz", icp, ideal, error_pct,
             model.icp_table[icp] * model.r_ohm * slope / (6.283185307 * real'(n)) / 1.0e6);
    if (error_pct > worst_trim_error)
      worst_trim_error = error_pct;
    check(real'(icp) > ideal - 1.0 && real'(icp) < ideal + 1.0, "trim within one step of the ideal code");
  endtask

  // Stored step of the carry from fine k to k + 1 against the step between the model's two bands
  task automatic judge_step(input int carry, input real stored, input string what);
    real true_step;
    if (carry + 1 >= 16 || !model.band_known[coarse][carry] || !model.band_known[coarse][carry + 1]) begin
      check(1'b0, $sformatf("%s: the model has no bands on both sides of carry %0d/%0d", what, coarse, carry));
      return;
    end
    true_step = model.band_step(int'(coarse), carry);
    $display("%s: carry %0d/%0d stored %0.3f codes, model %0.3f", what, coarse, carry, stored, true_step);
    check(stored > true_step - STEP_TOLERANCE && stored < true_step + STEP_TOLERANCE,
          $sformatf("%s within %0.2f code of the model", what, STEP_TOLERANCE));
  endtask

  // PHASE ERROR
  real peak_error;
  bit  watch_error;
  always @(posedge model_fdiv)
    if (watch_error) begin
      if (model.phase_error > peak_error)
        peak_error = model.phase_error;
      if (-model.phase_error > peak_error)
        peak_error = -model.phase_error;
    end

  // CASES
  task automatic case_cold();
    int taken, average;
    real cal_scale;
    logic [15:0] data;
    // +average=1 or 2 runs the trim with averages of 1024 or 4096 cycles
    if ($value$plusargs("average=%d", average))
      write_register(5'd9, 16'((3 << 13) | (6 << 10) | ((average & 3) << 8) | 8));
    // +cal_scale=x multiplies the calibration current and the design target alike
    if ($value$plusargs("cal_scale=%f", cal_scale)) begin
      model.cal_current = cal_scale * model.cal_current;
      write_register(TARGET, 16'(int'(4.0 * 1152.0 * cal_scale)));
      $display("calibration current %0.3f uA, target %0.2f", model.cal_current * 1.0e6, ctrl.target / 4.0);
    end
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    $display("lock %0.2f us, band %0d/%0d, accumulator %0.3f", taken * 0.004, coarse, fine, ctrl.accumulator / 4096.0);
    check(taken > 0 && taken <= COLD_LIMIT, $sformatf("cold start locks within 40 us (%0d cycles)", taken));
    read_register(STATUS, data);
    check(!data[6] && !lol, "no cal_fail or lol");
    if (taken > 0)
      judge_trim();
    read_register(STEP, data);
    if (!ctrl.step_void)
      judge_step(ctrl.other_up ? int'(ctrl.first_band) : int'(ctrl.other_band), data / 1024.0, "measured step");
    if ($test$plusargs("debug"))
      $display("first %0d %0.4f (ideal %0.4f), other %0d %0.4f (ideal %0.4f), vprop %0.4f", ctrl.first_band,
               ctrl.first_average / 65536.0, ideal_accumulator(ctrl.first_band), ctrl.other_band,
               ctrl.other_average / 65536.0, ideal_accumulator(ctrl.other_band), model.vprop);
    $display("summary lock %0.2f us, band %0d/%0d, trim %0d (ideal %0.2f), shift %0.3f codes against %0.3f, step %0.3f, tracking shift %0d",
             taken * 0.004, coarse, fine, icp, ideal_code(), real'(ctrl.shift_measured) / 4096.0, true_shift(),
             ctrl.common_step / 1024.0, ctrl.tracking_used);
    $display("lock_us = %0.3f", taken * 0.004);
  endtask

  // The ring moves between the band search and the unit size, so that the loop settles near code
  task automatic case_step(input real code);
    int taken;
    real jump;
    write_register(CONTROL, control_word(ratio_code, 1'b0, 1'b1));
    wait_state(UNIT_SIZE, 5000, taken);
    // the chosen fine code is loaded one cycle after the state changes
    cycles(2);
    jump = temperature_for(int'(coarse), int'(fine), code);
    if (taken < 0 || jump < -999.0) begin
      check(1'b0, $sformatf("no temperature puts band %0d/%0d at code %0.0f", coarse, fine, code));
      return;
    end
    temperature = jump;
    $display("band %0d/%0d at %0.2f C for code %0.0f", coarse, fine, jump, code);
    wait_state(TRACK, 8000, taken);
    check(taken >= 0, "calibration reaches tracking");
    $display("settled %0.3f at fine %0d, neighbour %0d at %0.3f", ctrl.first_average / 65536.0, ctrl.first_band,
             ctrl.other_band, ctrl.other_average / 65536.0);
    check(ctrl.first_average / 65536.0 > code - 6.0 && ctrl.first_average / 65536.0 < code + 6.0,
          "the settled code lies near the aim");
    check(!ctrl.step_void, "the measurement is not void");
    judge_step(ctrl.other_up ? int'(ctrl.first_band) : int'(ctrl.other_band), ctrl.common_step / 1024.0, "measured step");
    $display("summary settled %0.2f at fine %0d, step %0.3f against %0.3f", ctrl.first_average / 65536.0,
             ctrl.first_band, ctrl.common_step / 1024.0,
             model.band_step(int'(coarse), ctrl.other_up ? int'(ctrl.first_band) : int'(ctrl.other_band)));
  endtask

  // The ring moves by 21 codes as the trim starts, so that its first average does not settle,
  // and the trim is repeated in the neighbouring band toward which the accumulator moved (R2-3)
  task automatic case_trim_repeat();
    int taken, first_fine;
    real jump;
    write_register(CONTROL, control_word(ratio_code, 1'b0, 1'b1));
    wait_state(4'd10, 6000, taken);
    first_fine = int'(fine);
    jump = temperature_for(int'(coarse), first_fine, ctrl.accumulator / 4096.0 + 21.0);
    if (taken < 0 || jump < -999.0) begin
      check(1'b0, $sformatf("no temperature moves band %0d/%0d by 21 codes", coarse, fine));
      return;
    end
    temperature = jump;
    $display("band %0d/%0d moved by 21 codes at %0.2f C", coarse, fine, jump);
    taken = -1;
    for (int k = 0; k < COLD_LIMIT && taken < 0; k++) begin
      @(posedge ref_clk);
      if (lock || ctrl.state == CAL_FAIL)
        taken = k;
    end
    check(lock && ctrl.tries == 4'd1 && int'(ctrl.first_band) == first_fine + 1,
          "the trim repeats in the band above and locks");
    if (lock)
      judge_trim();
    $display("summary trim repeated in fine %0d after fine %0d, lock %0.2f us after the move, trim %0d (ideal %0.2f)",
             ctrl.first_band, first_fine, taken * 0.004, icp, ideal_code());
  endtask

  // Temperature ramp through one band step
  task automatic case_ramp();
    int taken, start_fine, step_cycle, carry;
    real rate, before_peak;
    logic [15:0] data;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    if (taken < 0) begin
      check(1'b0, "cold start before the ramp");
      return;
    end
    cycles(1000);
    start_fine = int'(fine);
    // Heat slows the ring, which lowers the accumulator. The ramp leaves a corner at the end of the
    // range inward, and otherwise heads for the nearer rail.
    if (temperature >= 125.0)
      rate = -RAMP_RATE / REFERENCE;
    else if (temperature <= -40.0)
      rate = RAMP_RATE / REFERENCE;
    else
      rate = (ctrl.accumulator < 18'd32 << 12 ? RAMP_RATE : -RAMP_RATE) / REFERENCE;
    peak_error = 0.0;
    watch_error = 1;
    step_cycle = -1;
    for (int k = 0; k < 3000000; k++) begin
      @(posedge ref_clk);
      if (temperature + rate < -40.0 || temperature + rate > 125.0)
        break;
      temperature = temperature + rate;
      if (step_cycle < 0 && fine != 4'(start_fine)) begin
        step_cycle = k;
        before_peak = peak_error;
        peak_error = 0.0;
      end
      if (step_cycle >= 0 && k == step_cycle + 8000)
        break;
    end
    watch_error = 0;
    $display("ramp at %0.0f C/ms: band step after %0d cycles at %0.2f C, fine %0d to %0d", rate * REFERENCE / 1e3,
             step_cycle, temperature, start_fine, fine);
    $display("peak phase error %0.2f ps before the step, %0.2f ps in the 8000 cycles after it", before_peak * 1e12,
             peak_error * 1e12);
    check(step_cycle >= 0, "the ramp crosses a carry");
    check(lock && !lol, "lock held through the band step without lol");
    check(peak_error < 25.0e-12, "phase error at the step within 25 ps");
    carry = int'(fine) > start_fine ? start_fine : int'(fine);
    read_register(5'(CARRY + 5'(carry)), data);
    judge_step(carry, ((data == 16'd0) ? ctrl.common_step : data) / 1024.0, "corrected step");
    $display("summary fine %0d to %0d, peak phase error %0.2f ps after the step, carry step %0.3f against %0.3f",
             start_fine, fine, peak_error * 1e12, ((data == 16'd0) ? ctrl.common_step : data) / 1024.0,
             model.band_step(int'(coarse), carry));
  endtask

  task automatic case_fail(input logic [1:0] cause, input string what);
    int taken;
    logic [15:0] data;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    cycles(2);
    read_register(STATUS, data);
    $display("summary status %h, cause %0d, after %0.2f us", data, data[9:8], taken < 0 ? $realtime / 1.0e6 : 0.0);
    if (ctrl.state == CAL_FAIL && data[6] && data[9:8] == cause && lol && !pump_en && !pump_cal && div_rst && pfd_rst) begin
      cal_fail_cases++;
      check(1'b1, $sformatf("%s ends in cal_fail with the pump off and lol set", what));
    end else
      check(1'b0, $sformatf("%s ends in cal_fail with the pump off and lol set", what));
  endtask

  task automatic case_lock_loss();
    int taken, run, longest;
    logic last;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    if (taken < 0) begin
      check(1'b0, "cold start before the disturbance");
      return;
    end
    cycles(2000);

    // A small step gives a long run of equal decisions but no loss of lock
    temperature = temperature + 1.0;
    longest = 0;
    run = 0;
    last = bb_late;
    repeat (20000) begin
      @(posedge ref_clk);
      run = (bb_late == last) ? run + 1 : 1;
      last = bb_late;
      if (run > longest)
        longest = run;
    end
    $display("1 C step: longest run of equal decisions %0d", longest);
    check(longest >= 256 && !lol && lock, "a run of equal decisions is no loss of lock");

    // A large step slips cycles
    temperature = temperature + 40.0;
    taken = -1;
    for (int k = 0; k < 2000 && taken < 0; k++) begin
      @(posedge ref_clk);
      if (lol)
        taken = k;
    end
    check(taken >= 0 && !lock, $sformatf("a 40 C step raises lol (%0d cycles)", taken));
    taken = -1;
    for (int k = 0; k < 300000 && taken < 0; k++) begin
      @(posedge ref_clk);
      if (lock)
        taken = k;
    end
    $display("lock regained after %0d cycles", taken);
    $display("summary longest run of equal decisions %0d without lol, lock regained %0d cycles after a 40 C step",
             longest, taken);
    check(taken >= 0 && lol, "lock is regained and lol stays set");
  endtask

  // Register traffic in every calibration state gives the same result as a quiet cold start
  task automatic case_registers();
    int taken;
    real started;
    logic [3:0] quiet_coarse, quiet_fine, quiet_icp, state;
    logic [15:0] data;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    quiet_coarse = 4'(coarse);
    quiet_fine = fine;
    quiet_icp = icp;
    write_register(CONTROL, 16'd0);
    cycles(10);
    write_register(CONTROL, control_word(ratio_code, 1'b0, 1'b1));
    started = $realtime;
    state = ctrl.state;
    taken = -1;
    for (int k = 0; k < COLD_LIMIT + 2500 && taken < 0; k++) begin
      // Trim, step and carry writes are the software's own once the loop tracks
      if (ctrl.state != state && ctrl.state != TRACK) begin
        state = ctrl.state;
        for (int address = 0; address < 32; address++)
          read_register(5'(address), data);
        write_register(BAND, 16'd0);
        write_register(TRIM, 16'd0);
        write_register(ACCUMULATOR, 16'd0);
        write_register(STEP, 16'h0400);
        write_register(CARRY, 16'h0400);
        read_register(STATUS, data);
        check(data[3:0] == ctrl.state, $sformatf("status reads state %0d", ctrl.state));
      end
      @(posedge ref_clk);
      if (lock)
        taken = int'(($realtime - started) / 4000.0) + 1;
    end
    $display("quiet band %0d/%0d trim %0d, with traffic %0d/%0d trim %0d", quiet_coarse, quiet_fine, quiet_icp, coarse,
             fine, icp);
    check(taken > 0 && taken <= COLD_LIMIT, "locks within 40 us with register traffic");
    check({1'b0, coarse} == quiet_coarse && fine == quiet_fine && icp == quiet_icp,
          "band and trim equal the quiet cold start's");
  endtask

  task automatic case_ratio_change();
    int taken, other;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    if (taken < 0) begin
      check(1'b0, "cold start before the ratio change");
      return;
    end
    cycles(1000);
    other = (ratio_code + 2) % 4;
    n = 2 * (10 + other);
    write_register(CONTROL, control_word(other, 1'b0, 1'b0));
    @(posedge ref_clk);
    check(div_rst && !pump_en && !lock, "a new ratio holds the dividers and the pump at once");
    taken = -1;
    for (int k = 0; k < COLD_LIMIT + 2500 && taken < 0; k++) begin
      @(posedge ref_clk);
      if (lock)
        taken = k;
    end
    $display("relock at M = %0d after %0.2f us", 10 + other, taken * 0.004);
    $display("summary relock at M = %0d after %0.2f us", 10 + other, taken * 0.004);
    check(taken > 0 && taken <= COLD_LIMIT && ratio == 2'(other), "relock at the new ratio within 40 us");

    // In manual mode the dividers restart with the new ratio and the codes stay
    write_register(CONTROL, control_word(other, 1'b1, 1'b0));
    cycles(100);
    write_register(CONTROL, control_word(ratio_code, 1'b1, 1'b0));
    @(posedge ref_clk);
    check(div_rst, "a new ratio in manual mode holds the dividers");
    wait_state(MANUAL_STATE, 10, taken);
    cycles(50);
    check(!div_rst && ratio == 2'(ratio_code) && ctrl.phase == 4'd2, "manual loop closes again at the new ratio");
  endtask

  // A preset two codes off the lock point moves back toward it (R2-2)
  task automatic case_sign();
    int taken;
    real locked, offset, start_error, end_error;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    if (taken < 0) begin
      check(1'b0, "cold start before the sign case");
      return;
    end
    cycles(4000);
    locked = ctrl.accumulator / 4096.0;
    // without a jitter estimate the tracking register alone sets the gain
    write_register(5'd8, 16'd0);
    for (int j = 0; j < 2; j++) begin
      offset = (j == 0) ? 2.0 : -2.0;
      write_register(CONTROL, 16'd0);
      write_register(ACCUMULATOR, 16'($rtoi((locked + offset) * 1024.0)));
      write_register(TRACKING, 16'd6);
      write_register(CONTROL, control_word(ratio_code, 1'b1, 1'b0));
      wait_state(MANUAL_STATE, 10, taken);
      cycles(20);
      start_error = ctrl.accumulator / 4096.0 - locked;
      cycles(600);
      end_error = ctrl.accumulator / 4096.0 - locked;
      $display("preset %0.1f codes: %0.3f after the close, %0.3f 600 cycles later", offset, start_error, end_error);
      check(end_error * end_error < 0.25 * start_error * start_error,
            $sformatf("integral path moves a %0.0f code error toward lock", offset));
      check(!ctrl.pinned, "no rail reached");
    end
    write_register(TRACKING, 16'd11);
  endtask

  // REFERENCE LOSS
  // With the reference stopped, no ref_clk flop can change, so the loss must reach the ports and
  // the status read from the dither domain. The status read is combinational on reg_addr and is
  // sampled here without ref_clk.
  task automatic case_reference_stop();
    int taken, caught;
    bit held;
    logic [15:0] data;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    if (taken < 0) begin
      check(1'b0, "cold start before the reference stops");
      return;
    end
    cycles(2000);
    read_register(STATUS, data);
    check(data[LOCK_BIT] && !data[LOL_BIT], "locked without lol before the reference stops");

    // Stop after a falling edge, so that the detectors of the last rising edge have acted
    @(negedge ref_clk);
    model.reference_stopped = 1;
    reg_addr = STATUS;
    caught = -1;
    held = 1;
    for (int k = 1; k <= 200; k++) begin
      @(posedge dither_clk);
      #1;
      if (caught < 0 && !lock && lol)
        caught = k;
      if (caught >= 0 && (lock || !lol || reg_rdata[LOCK_BIT] || !reg_rdata[LOL_BIT]))
        held = 0;
    end
    data = reg_rdata;
    $display("reference stopped for 200 dither edges: loss at edge %0d, status %h, vprop %0.3f V", caught, data,
             model.vprop);
    check(caught > 0 && caught <= LOSS_EDGES,
          $sformatf("lock 0 and lol 1 at the ports within %0d dither edges of the last reference edge", LOSS_EDGES));
    check(caught > 0 && held && !data[LOCK_BIT] && data[LOL_BIT],
          "the ports and the status read hold lock 0 and lol 1 while the reference is stopped");

    // The sticky lol comes from the flag once the reference returns
    model.reference_stopped = 0;
    cycles(64);
    read_register(STATUS, data);
    check(data[LOL_BIT] && lol, "the sticky lol stays set after the reference returns");
    taken = -1;
    for (int k = 0; k < 300000 && taken < 0; k++) begin
      @(posedge ref_clk);
      if (lock)
        taken = k;
    end
    cycles(1000);
    read_register(STATUS, data);
    $display("summary loss flagged %0d dither edges after the reference stopped, lock regained %0d cycles after it returned",
             caught, taken);
    check(taken >= 0 && lock && data[LOL_BIT], "lock is regained after the reference returns and lol stays set");
  endtask

  // The watchdog's count must not run on across the dividers' reset into the next lock (R4-21).
  // A ratio write restarts through the start-up at M = 13, the fastest ring (M = 10 from 13), and
  // a start write restarts at the same ratio. In the model the dither clock stops within a
  // picosecond of the falling edge that raises div_rst, so a count that was not cleared freezes
  // near N/4 - 3 and peaks near 11 after the release at tt, below the watchdog's 16. These cases
  // therefore guard the relock without lol, and do not on their own show that the count is cleared.
  task automatic case_relock(input bit new_ratio);
    int taken, other;
    logic [15:0] data;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    if (taken < 0) begin
      check(1'b0, "cold start before the restart");
      return;
    end
    cycles(2000);
    read_register(STATUS, data);
    check(data[LOCK_BIT] && !data[LOL_BIT], "locked without lol before the restart");
    other = !new_ratio ? ratio_code : (ratio_code == 3) ? 0 : 3;
    n = 2 * (10 + other);
    write_register(CONTROL, control_word(other, 1'b0, !new_ratio));
    @(posedge ref_clk);
    check(div_rst && !lock, "the write holds the dividers and clears lock");
    taken = -1;
    for (int k = 0; k < COLD_LIMIT + 2500 && taken < 0; k++) begin
      @(posedge ref_clk);
      if (lock)
        taken = k;
      if (ctrl.state == CAL_FAIL)
        break;
    end
    cycles(1000);
    read_register(STATUS, data);
    $display("summary relock at M = %0d after %0.2f us, status %h", 10 + other, taken * 0.004, data);
    check(taken > 0 && taken <= COLD_LIMIT && ratio == 2'(other), "lock again within 40 us of the write");
    check(lock && !lol && data[LOCK_BIT] && !data[LOL_BIT], "no lol at the end of the new lock");
  endtask

  // Step of carry k at temperature t: the count in fine k whose frequency meets fine k + 1 at count 0
  function automatic real carry_step_at(input int c, input int k, input real t);
    real goal, low, high, middle;
    goal = model.band_frequency(c, k + 1, 0.0) * model.drift(c, k + 1, 0.0, t);
    low = 0.0;
    high = 63.0;
    repeat (50) begin
      middle = (low + high) / 2;
      if (model.band_frequency(c, k, middle) * model.drift(c, k, middle, t) > goal)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2;
  endfunction

  // Every carry half a code above or below its coarse code's mean step, alternately. The bands are
  // rebuilt outward from fine 8, which the table measures, and each keeps its own unit in period.
  task automatic set_unequal_carries();
    real mean, span, shift, wanted;
    for (int c = 0; c < 8; c++) begin
      mean = 0.0;
      for (int k = 0; k < 15; k++)
        mean += model.band_step(c, k) / 15.0;
      for (int k = 8; k < 15; k++) begin
        wanted = mean + ((k % 2 == 0) ? 0.5 : -0.5);
        span = 1.0 / model.band_f63[c][k] - 1.0 / model.band_f0[c][k];
        shift = 1.0 / model.band_f0[c][k] + wanted * span / 63.0 - 1.0 / model.band_f0[c][k + 1];
        model.band_f0[c][k + 1] = 1.0 / (1.0 / model.band_f0[c][k + 1] + shift);
        model.band_f63[c][k + 1] = 1.0 / (1.0 / model.band_f63[c][k + 1] + shift);
      end
      for (int k = 7; k >= 0; k--) begin
        wanted = mean + ((k % 2 == 0) ? 0.5 : -0.5);
        span = 1.0 / model.band_f63[c][k] - 1.0 / model.band_f0[c][k];
        model.band_f0[c][k] = 1.0 / (1.0 / model.band_f0[c][k + 1] - wanted * span / 63.0);
        model.band_f63[c][k] = 1.0 / (1.0 / model.band_f0[c][k] + span);
      end
    end
  endtask

  task automatic read_carries(output logic [15:0] values [15]);
    for (int k = 0; k < 15; k++)
      read_register(5'(CARRY + 5'(k)), values[k]);
  endtask

  // One ramp leg across the carry next to the fine code, heating (down in codes) or cooling. The
  // calibration measures the carry toward the nearer rail, which is the one a ramp meets first, so
  // its stored step is already right. The leg therefore first writes a preload one code off the
  // model's step, so that the correction has a known distance and sign to move.
  task automatic carry_leg(input bit heating, input real offset);
    int carry, step_cycle, start_fine, others;
    real rate, truth, preload, corrected;
    logic [15:0] earlier [15], later [15];
    start_fine = int'(fine);
    carry = heating ? start_fine - 1 : start_fine;
    if (carry < 0 || carry > 14) begin
      check(1'b0, $sformatf("a carry beside fine %0d", start_fine));
      return;
    end
    truth = carry_step_at(int'(coarse), carry, temperature);
    preload = truth + offset;
    write_register(5'(CARRY + 5'(carry)), 16'($rtoi(preload * 1024.0 + 0.5)));
    read_carries(earlier);
    rate = (heating ? RAMP_RATE : -RAMP_RATE) / REFERENCE;
    step_cycle = -1;
    for (int k = 0; k < 2000000; k++) begin
      @(posedge ref_clk);
      if (temperature + rate < -40.0 || temperature + rate > 125.0)
        break;
      temperature = temperature + rate;
      if (step_cycle < 0 && fine != 4'(start_fine))
        step_cycle = k;
      if (step_cycle >= 0 && k == step_cycle + 8000)
        break;
    end
    read_carries(later);
    truth = carry_step_at(int'(coarse), carry, temperature);
    corrected = later[carry] / 1024.0;
    others = 0;
    for (int k = 0; k < 15; k++)
      if (k != carry && later[k] != earlier[k])
        others++;
    $display("%s: fine %0d to %0d after %0d cycles at %0.2f C, carry %0d/%0d preload %0.3f, corrected %0.3f, model %0.3f",
             heating ? "heating" : "cooling", start_fine, fine, step_cycle, temperature, coarse, carry, preload,
             corrected, truth);
    $display("summary %s across carry %0d: preload %0.3f, corrected %0.3f, model %0.3f", heating ? "heating" : "cooling",
             carry, preload, corrected, truth);
    check(step_cycle >= 0 && int'(fine) == (heating ? carry : carry + 1),
          $sformatf("the %s ramp crosses carry %0d", heating ? "heating" : "cooling", carry));
    check(lock && !lol, $sformatf("lock held through the %s band step without lol", heating ? "heating" : "cooling"));
    check(((corrected - preload) > 0.0) == ((truth - preload) > 0.0)
          && (corrected > truth ? corrected - truth : truth - corrected) < (offset > 0.0 ? offset : -offset),
          $sformatf("%s: carry %0d moves toward its own step", heating ? "heating" : "cooling", carry));
    check(others == 0, $sformatf("%s: no other carry register changes (%0d did)", heating ? "heating" : "cooling",
                                 others));
  endtask

  // Ramps in both directions over tables whose neighbouring carries differ by a code (R4-9). The
  // first leg heads for the nearer rail, and the second comes back across the same carry with a
  // preload on the other side of its step.
  task automatic case_carries_unequal();
    int taken;
    bit heating;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    if (taken < 0) begin
      check(1'b0, "cold start before the ramps");
      return;
    end
    cycles(1000);
    heating = ctrl.accumulator < 18'd32 << 12;
    carry_leg(heating, 1.0);
    carry_leg(!heating, -1.0);
  endtask

  // SEQUENCER SLIPS
  // A start write leaves manual mode for the calibration, not for idle (R4-11)
  task automatic case_start_from_manual();
    int taken;
    bit idle_seen;
    logic [3:0] after_write;
    write_register(CONTROL, control_word(ratio_code, 1'b1, 1'b0));
    wait_state(MANUAL_STATE, 10, taken);
    check(taken >= 0, "manual mode entered");
    cycles(500);
    write_register(CONTROL, control_word(ratio_code, 1'b0, 1'b1));
    after_write = ctrl.state;
    check(after_write == RESET || after_write == DIVIDER_START,
          $sformatf("a start write in manual mode starts the calibration (state %0d)", after_write));
    idle_seen = 0;
    taken = -1;
    for (int k = 0; k < COLD_LIMIT + 2500 && taken < 0; k++) begin
      @(posedge ref_clk);
      idle_seen |= ctrl.state == IDLE;
      if (lock)
        taken = k + 2;
      if (ctrl.state == CAL_FAIL)
        break;
    end
    $display("summary state %0d after the start write, lock %0.2f us later", after_write, taken * 0.004);
    check(taken > 0 && taken <= COLD_LIMIT && !idle_seen, "calibration from manual mode locks within 40 us");
  endtask

  // A load of the mean at the end of a gear stage; the end of the settling window loads too, and
  // is told apart by settling being set in the cycle before
  int  stage_loads;
  bit  settling_before;
  always @(posedge ref_clk) begin
    if (ctrl.gear_load && !settling_before)
      stage_loads++;
    settling_before = ctrl.settling;
  end

  // Stages of 128 cycles, stage_log = 7 (R4-11)
  task automatic case_stage_log_7();
    int taken;
    logic [15:0] data;
    write_register(TIMING, 16'((3 << 13) | (7 << 10) | 8));
    read_register(TIMING, data);
    check(data[12:10] == 3'd7, "TIMING reads stage_log 7");
    stage_loads = 0;
    cold_start(ratio_code, COLD_LIMIT + 2500, taken);
    read_register(STATUS, data);
    $display("summary lock %0.2f us with stages of 128 cycles, %0d stage means loaded", taken * 0.004, stage_loads);
    check(taken > 0 && taken <= COLD_LIMIT && !data[6] && !lol, "calibration completes and locks within 40 us");
    check(stage_loads > 0, $sformatf("a stage of 128 cycles loads its mean (%0d loads)", stage_loads));
  endtask

  // The divider stops once the band search and the unit size are done
  bit stop_after_search;
  always @(posedge ref_clk)
    if (stop_after_search && ctrl.state == PRESET && !model.divider_stopped) begin
      model.divider_stopped = 1;
      $display("%0.3f us: divider stopped", $realtime / 1.0e6);
    end

  // RUN
  initial begin
    string params;
    failures = 0;
    cal_fail_cases = 0;
    ratio_violations = 0;
    worst_trim_error = 0.0;
    watch_error = 0;
    stuck = 0;
    stop_after_search = 0;
    noise_en = $test$plusargs("noise");
    rst_n = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    reg_we = 1'b0;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_bench: +case is missing");
    if (!$value$plusargs("ratio=%d", ratio_code) || ratio_code < 0 || ratio_code > 3)
      $fatal(1, "logic_bench: +ratio must be 0 to 3");
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "logic_bench: +params is missing");
    n = 2 * (10 + ratio_code);
    #1;
    temperature = model.corner_temp;
    // rst_n starts low without an edge, so it is held over two falling reference edges
    #10000;
    rst_n = 1'b1;

    // The trim target and the jitter estimate of the parameter file, as the model bench writes them
    write_register(TARGET, 16'($rtoi(model.param("target_code"))));
    write_register(JITTER, 16'($rtoi(model.param("jitter_code"))));

    case (case_name)
      "cold":         case_cold();
      "step_low":     case_step(10.0);
      "step_mid":     case_step(32.0);
      "step_high":    case_step(54.0);
      "ramp":         case_ramp();
      "trim_repeat":  case_trim_repeat();
      "fail_band": begin
        // every band three times as fast, so the target lies below all of them
        for (int c = 0; c < 8; c++)
          for (int k = 0; k < 16; k++) begin
            model.band_f0[c][k] = 3.0 * model.band_f0[c][k];
            model.band_f63[c][k] = 3.0 * model.band_f63[c][k];
          end
        case_fail(2'd1, "a target outside every band");
      end
      "fail_fdiv": begin
        stuck = 1;
        case_fail(2'd2, "no fdiv edges");
      end
      "fail_trim": begin
        write_register(TARGET, 16'hffff);
        case_fail(2'd3, "a trim beyond the top code");
      end
      "lock_loss":    case_lock_loss();
      "registers":    case_registers();
      "ratio_change": case_ratio_change();
      "sign":         case_sign();
      "reference_stop": begin
        model.dither_edges = 1;
        case_reference_stop();
      end
      "ratio_change_locked", "restart_locked": begin
        model.dither_edges = 1;
        case_relock(case_name == "ratio_change_locked");
      end
      "carries_unequal": begin
        set_unequal_carries();
        case_carries_unequal();
      end
      "start_from_manual": case_start_from_manual();
      "stage_log_7":       case_stage_log_7();
      "fdiv_lost_after_search": begin
        stop_after_search = 1;
        case_fail(2'd2, "fdiv lost after the band search");
      end
      default:        $fatal(1, "logic_bench: unknown case %s", case_name);
    endcase

    check(ratio_violations == 0, $sformatf("the ratio changed %0d times while the dividers ran", ratio_violations));
    $display("failures = %0d", failures);
    $display("cal_fail_cases = %0d", cal_fail_cases);
    $display("trim_error_pct = %0.3f", worst_trim_error);
    $display("case %s done", case_name);
    $finish;
  end

endmodule
