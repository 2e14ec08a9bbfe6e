`timescale 1ps/1ps

// Self-checking bench of anktune_ctrl: registers, manual mode and the start-up sequence on a behavioural loop.
module anktune_ctrl_tb;

  logic        rst_n;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [2:0]  coarse;
  logic [3:0]  fine, icp;
  logic [63:0] integ;
  logic        pump_en, pump_cal, div_rst, pfd_rst, lock, lol, stn_settle;
  logic [1:0]  ratio;
  logic [15:0] reg_rdata;

  // The manual cases drive fdiv and bb_late from the bench, the others take the loop's
  logic ref_clk, fdiv, dither_clk, bb_late, loop_fdiv, loop_late;
  logic bench_drives = 1'b1, bench_fdiv = 1'b0, bench_late = 1'b0;

  assign fdiv    = bench_drives ? bench_fdiv : loop_fdiv;
  assign bb_late = bench_drives ? bench_late : loop_late;

  behavioural_loop loop (
    .coarse (coarse), .fine (fine), .integ (integ), .icp (icp), .pump_en (pump_en), .pump_cal (pump_cal),
    .ratio (ratio), .div_rst (div_rst), .pfd_rst (pfd_rst), .ref_clk (ref_clk), .fdiv (loop_fdiv),
    .dither_clk (dither_clk), .bb_late (loop_late)
  );

  anktune_ctrl dut (.*);

  localparam logic [4:0] CONTROL = 5'd0, STATUS = 5'd1, BAND = 5'd2, TRIM = 5'd3, STEP = 5'd4;
  localparam logic [4:0] ACCUMULATOR = 5'd5, LAST_COUNT = 5'd6, TRACKING = 5'd7, JITTER = 5'd8;
  localparam logic [4:0] TIMING = 5'd9, UNIT = 5'd10, SHIFT = 5'd11, TARGET = 5'd12, CARRY = 5'd16;
  localparam logic [15:0] ENABLE = 16'h1, START = 16'h2, MANUAL = 16'h4;
  localparam int IDLE = 0, MANUAL_STATE = 1, TRACK = 11, CAL_FAIL = 12;

  // The reset target is the budget's for the pump's measured calibration current. The behavioural
  // pump's calibration current is scaled to it, so the ideal trim stays where the design ratio puts it.
  localparam real RESET_TARGET = 4335.75;
  localparam real DESIGN_CAL = 0.623e-6 * RESET_TARGET / 1152.0;

  // In the manual cases the divided clock runs at the reference rate, as in lock
  always @(posedge ref_clk) #300 bench_fdiv = 1'b1;
  always @(negedge ref_clk) #300 bench_fdiv = 1'b0;

  int passed = 0, failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
    @(posedge ref_clk);
  endtask

  task automatic write(input logic [4:0] address, input logic [15:0] data);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    cycles(1);
    reg_we = 1'b0;
  endtask

  // Reads return the 16-bit value in data
  logic [15:0] data;

  task automatic read(input logic [4:0] address);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  function automatic logic [15:0] control(input int fast_shift, input int ratio_code);
    return 16'((fast_shift << 5) | (ratio_code << 3));
  endfunction

  // Waits for a state by count of cycles, and returns the cycles taken or -1
  task automatic wait_state(input int state, input int limit, output int taken);
    taken = -1;
    for (int k = 0; k < limit; k++) begin
      read(STATUS);
      if (data[3:0] == 4'(state)) begin
        taken = k;
        return;
      end
      cycles(1);
    end
  endtask

  task automatic wait_lock(input int limit, output int taken);
    taken = -1;
    for (int k = 0; k < limit; k++) begin
      if (lock) begin
        taken = k;
        return;
      end
      cycles(1);
    end
  endtask

  // Ideal trim code from the loop's own figures: crossover fref x Istep x T / (2 pi x 64512 x Ical)
  function automatic real ideal_code(input real target_value);
    real crossover, icp_ideal;
    crossover = 250.0e6 * loop.icp_step * target_value / (2.0 * 3.14159265 * 64512.0 * loop.ical);
    icp_ideal = 2.0 * 3.14159265 * 24.0 * crossover / (loop.resistance * loop.kvco);
    return icp_ideal / loop.icp_step - 6.0;
  endfunction

  int taken;
  real expected_step, carry_before, target_value;

  // The settle switch must be closed in every state but manual and tracking. The output is registered, so
  // it follows a change of state one cycle later.
  logic [3:0] state_before = 4'd0;
  int settle_open_early = 0;

  logic [3:0] failed_from = 4'd0;     // state left for cal_fail

  always @(posedge ref_clk) begin
    if (rst_n === 1'b1 && !stn_settle && dut.state != 4'd1 && dut.state != 4'd11 && state_before != 4'd1
        && state_before != 4'd11)
      settle_open_early++;
    if (dut.state == 4'd12 && state_before != 4'd12)
      failed_from <= state_before;
    state_before <= dut.state;
  end

  // The watchdog's flag must never rise while the reference runs, in the searches included
  logic reference_stopped = 1'b0;
  int false_losses = 0;

  always @(posedge dut.reference_lost)
    if (!reference_stopped)
      false_losses++;

  // A dither clock of the bench's own, for the ends of the ring's range
  real  bench_dither_half = 0.0;
  logic bench_dither = 1'b0;
  int   watchdog_peak = 0;

  always
    if (bench_dither_half > 0.0)
      #(bench_dither_half) bench_dither = !bench_dither;
    else
      #1000;

  function automatic int johnson_count(input logic [8:0] code);
    return code[8] ? 18 - $countones(code) : $countones(code);
  endfunction

  always @(negedge dither_clk)
    if (!dut.reference_lost && johnson_count(dut.watchdog_count) > watchdog_peak)
      watchdog_peak = johnson_count(dut.watchdog_count);

  // Gear loads at the end of a stage after the settling window
  logic settling_before = 1'b0;
  int stage_loads = 0;

  always @(negedge ref_clk) settling_before <= dut.settling;
  always @(posedge ref_clk)
    if (dut.gear_load && !settling_before)
      stage_loads++;

  initial begin
    // RESET VALUES
    #100 rst_n = 1'b0;
    #1;
    read(CONTROL);
    check(data == control(4, 2), "control resets to the fast shift 4 and M = 12");
    read(STATUS);
    check(data == 16'h0400 && stn_settle, "status resets idle with the settle switch closed");
    read(BAND);
    check(data == 16'((8 << 3) | 4), "band resets to coarse 4, fine 8");
    read(TRIM);
    check(data == 16'd8 && icp == 4'd8, "trim resets to 8");
    read(STEP);
    check(data == 16'h6000, "step resets to 24 codes");
    read(ACCUMULATOR);
    check(data == 16'h8000, "accumulator resets to 32 codes");
    read(TRACKING);
    check(data == 16'h0b0b, "tracking shift resets to 11");
    read(JITTER);
    check(data == 16'd29, "jitter resets to 1.81 ps");
    read(TIMING);
    check(data == 16'((3 << 13) | (6 << 10) | 8), "timing resets to gear step 3, 64-cycle stages, 256-cycle averages, 8-cycle pump wait");
    read(TARGET);
    check(data == 16'(int'(4.0 * RESET_TARGET)), "target resets to 4335.75");
    read(CARRY + 5'd7);
    check(data == 16'd0, "carry steps reset unmeasured");
    check(!pump_en && div_rst && pfd_rst && !pump_cal && !lock && !lol, "pump off, dividers and PFD held");
    @(posedge ref_clk) rst_n = 1'b1;
    cycles(1);

    // PRESETS WHILE IDLE
    write(BAND, 16'((7 << 3) | 3));
    write(TRIM, 16'd5);
    write(STEP, 16'h5200);
    write(ACCUMULATOR, 16'h0080);
    write(TRACKING, 16'd4);
    check(coarse == 3'd3 && fine == 4'd8 && icp == 4'd5, "coarse and trim presets reach the outputs, fine waits for the dither clock");
    read(ACCUMULATOR);
    check(data == 16'h0080, "accumulator reads back");
    read(STEP);
    check(data == 16'h5200, "step reads back");
    write(CONTROL, ENABLE | control(4, 1));
    cycles(2);
    read(STATUS);
    check(!pump_en && div_rst && pfd_rst && data == 16'h0400 && ratio == 2'd1, "enable without start stays idle");

    // MANUAL CLOSED LOOP
    bench_late = 1'b0;
    write(CONTROL, ENABLE | MANUAL | control(4, 1));
    check(div_rst && pfd_rst && !pump_en, "manual mode starts with the dividers held");
    wait_state(MANUAL_STATE, 4, taken);
    cycles(5);
    check(!div_rst && pump_en && pfd_rst, "dividers released and the pump settles with the PFD held");
    check(fine == 4'd7 && $countones(integ) <= 1, "the fine and accumulator presets reach the banks once the dividers run");
    cycles(12);
    check(!pfd_rst && ratio == 2'd1, "the PFD runs after the first divided edge and the pump wait");
    write(BAND, 16'((2 << 3) | 1));
    check(coarse == 3'd3, "band writes are ignored while the loop runs");
    write(ACCUMULATOR, 16'h4000);
    bench_late = 1'b1;
    read(ACCUMULATOR);
    check(data != 16'h4000, "accumulator writes are ignored while the loop runs");
    write(TRACKING, 16'd4);
    write(ACCUMULATOR, 16'h0000);

    // UNDERFLOW WITH PRELOAD
    write(CONTROL, MANUAL | control(4, 1));
    write(BAND, 16'((7 << 3) | 3));
    write(ACCUMULATOR, 16'h0080);
    bench_late = 1'b0;
    write(CONTROL, ENABLE | MANUAL | control(4, 1));
    cycles(20);
    read(ACCUMULATOR);
    taken = int'(data);
    bench_late = 1'b1;
    cycles(int'(data) / 64 + 2);
    read(ACCUMULATOR);
    check(fine == 4'd6 && data > 16'h5000 && data <= 16'h5200, "underflow steps fine down with the preload");
    check(!lol, "no loss of lock while a band is left");

    // PINNED AT THE BOTTOM
    write(CONTROL, MANUAL | control(4, 1));
    write(BAND, 16'((0 << 3) | 3));
    write(ACCUMULATOR, 16'h0000);
    write(CONTROL, ENABLE | MANUAL | control(4, 1));
    cycles(20);
    read(STATUS);
    check(lol && data[7] && data[3:0] == 4'(MANUAL_STATE), "a pinned accumulator with no band left sets lol and pinned");
    bench_late = 1'b0;
    cycles(2);
    read(STATUS);
    check(lol && !data[7], "lol is sticky after the accumulator leaves the rail");
    write(STATUS, 16'h0020);
    check(!lol, "writing 1 to lol clears it");

    // LOCK WINDOWS IN MANUAL MODE
    cycles(1300);
    read(LAST_COUNT);
    check(data == 16'd256, $sformatf("last count %0d over 256 reference cycles", data));
    check(!lock, "no lock while every decision is early");

    // RATIO CHANGE WHILE RUNNING
    write(CONTROL, ENABLE | MANUAL | control(4, 3));
    check(div_rst && pfd_rst && ratio == 2'd1, "a new ratio holds the dividers before it is applied");
    cycles(3);
    check(div_rst && ratio == 2'd3, "the ratio changes while the dividers are held");
    write(CONTROL, control(4, 2));

    // COLD START
    loop.ical = DESIGN_CAL;
    bench_drives = 1'b0;
    write(TRACKING, 16'd11);
    write(CONTROL, ENABLE | START | control(4, 2));
    wait_lock(12500, taken);
    check(taken > 0, "cold start locks");
    $display("cold start %0.2f us, coarse %0d fine %0d trim %0d", (taken + 1) * 0.004, coarse, fine, icp);
    check(taken * 0.004 < 40.0, "cold start within 40 us");
    read(STATUS);
    check(data[3:0] == 4'(TRACK) && !data[6] && !lol, "tracking without cal_fail or lol");
    read(STEP);
    expected_step = loop.step_units;
    $display("measured step %0.3f codes, loop %0.3f", data / 1024.0, expected_step);
    check(data / 1024.0 > expected_step - 0.3 && data / 1024.0 < expected_step + 0.3, "step measured within 0.3 code");
    $display("trim %0d, ideal %0.2f", icp, ideal_code(RESET_TARGET));
    check(icp >= int'($floor(ideal_code(RESET_TARGET))) && icp <= int'($ceil(ideal_code(RESET_TARGET))),
          "trim within one step");
    read(UNIT);
    check(data > 16'd40 && data < 16'd120, $sformatf("unit count %0d", data));

    // BAND STEP UNDER DRIFT
    // The drift runs at about half the tracking slew and stops at the step, so that the
    // correction sees the step's own error. The measured step lies within a few hundredths of
    // a code of the loop's, so the carry that the drift crosses is written half a code off.
    taken = int'(fine);
    write(CARRY + 5'(taken - 1), 16'(int'((expected_step + 0.5) * 1024.0)));
    read(CARRY + 5'(taken - 1));
    carry_before = data / 1024.0;
    for (int k = 0; k < 8000 && fine == 4'(taken); k++) begin
      loop.drift = loop.drift + 0.0000025;
      cycles(10);
    end
    cycles(4500);
    read(STATUS);
    check(fine == 4'(taken - 1) && lock && !lol, $sformatf("fine %0d to %0d under drift, lock held", taken, fine));
    check(!stn_settle && !data[10], "settle switch open in tracking");
    read(CARRY + 5'(fine));
    $display("carry %0d step %0.3f codes, %0.3f before the step", fine, data / 1024.0, carry_before);
    check($abs(data / 1024.0 - expected_step) < 0.3 && $abs(data / 1024.0 - expected_step) < $abs(carry_before - expected_step),
          "the carry's step is corrected toward the loop's after the band step");

    // JITTER REGISTER
    write(JITTER, 16'd0);
    cycles(20);
    read(TRACKING);
    check(data == 16'h0b0b, "no jitter estimate leaves the tracking register's shift");
    write(JITTER, 16'd255);
    cycles(20);
    read(TRACKING);
    check(data[11:8] == 4'd11, $sformatf("a large jitter keeps the register's floor, shift %0d", data[11:8]));
    write(JITTER, 16'd4);
    cycles(20);
    read(TRACKING);
    check(data[11:8] > 4'd11, $sformatf("a small jitter lowers the gain, shift %0d", data[11:8]));
    write(JITTER, 16'd32);
    cycles(20);

    // RATIO CHANGE RESTARTS THE SEQUENCE
    loop.drift = 0.0;
    write(CONTROL, ENABLE | control(4, 0));
    check(div_rst && !pump_en, "a new ratio while tracking holds the dividers and the pump");
    wait_lock(12500, taken);
    check(taken > 0 && ratio == 2'd0, "relock at M = 10");

    // NO FDIV EDGES
    loop.stuck = 1'b1;
    write(CONTROL, ENABLE | START | control(4, 2));
    wait_state(CAL_FAIL, 1000, taken);
    cycles(1);
    read(STATUS);
    check(taken > 0 && data[9:8] == 2'd2 && lol && !pump_en, "no fdiv edges end in cal_fail with the pump off");
    loop.stuck = 1'b0;

    // TARGET OUTSIDE EVERY BAND
    loop.band_base = 1.0e9;
    write(CONTROL, ENABLE | START | control(4, 2));
    wait_state(CAL_FAIL, 12500, taken);
    cycles(1);
    read(STATUS);
    check(taken > 0 && data[9:8] == 2'd1 && lol && !pump_en, "a target in no band ends in cal_fail");
    loop.band_base = 4.73e9;

    // TRIM AT A RAIL
    write(TARGET, 16'hff00);
    write(CONTROL, ENABLE | START | control(4, 2));
    wait_state(CAL_FAIL, 12500, taken);
    cycles(1);
    read(STATUS);
    check(taken > 0 && data[9:8] == 2'd3 && lol && !pump_en && div_rst, "a trim beyond the top code ends in cal_fail");

    // TARGET ABOVE 4096
    // A calibration current of 0.44 trim steps needs a target four times the design's
    loop.ical = 0.44 * loop.icp_step;
    target_value = 1152.0 * loop.ical / 0.623e-6;
    write(TARGET, 16'(int'(4.0 * target_value)));
    read(TARGET);
    check(data == 16'(int'(4.0 * target_value)), $sformatf("target %0.2f reads back", data / 4.0));
    write(CONTROL, ENABLE | START | control(4, 2));
    wait_lock(12500, taken);
    read(SHIFT);
    $display("target %0.2f, shift %0.3f codes, trim %0d, ideal %0.2f", target_value, $signed(data) / 1024.0, icp,
             ideal_code(target_value));
    check(taken > 0 && icp >= int'($floor(ideal_code(target_value))) && icp <= int'($ceil(ideal_code(target_value))),
          "a target above 4096 trims within one step");
    loop.ical = DESIGN_CAL;
    write(TARGET, 16'(int'(4.0 * RESET_TARGET)));

    // REFERENCE LOSS
    // The reference stops for 100 ns in lock: lock and lol act at the ports at once, and the sticky lol
    // is set once the reference returns.
    write(STATUS, 16'h0020);
    cycles(2000);
    check(lock && !lol, "lock held and lol clear before the reference stops");
    reference_stopped = 1'b1;
    force ref_clk = 1'b0;
    #50000;
    read(STATUS);
    check(!lock && lol && !data[4] && data[5], "a stopped reference clears lock and raises lol at the ports and in status");
    #50000;
    release ref_clk;
    cycles(10);
    reference_stopped = 1'b0;
    read(STATUS);
    check(!dut.reference_lost && lol && data[5] && !lock, "lol stays set once the reference returns");
    wait_lock(5000, taken);
    check(taken >= 0 && lol, "lock regained after the reference returns, lol sticky");

    // RESTART AND RATIO CHANGE WHILE LOCKED
    // The dither clock stops with the dividers, and the watchdog must not count across the hold
    write(STATUS, 16'h0020);
    write(CONTROL, ENABLE | START | control(4, 2));
    cycles(10);
    check(div_rst && dut.watchdog_count == '0 && !dut.reference_lost, "the watchdog is cleared while the dividers are held");
    wait_lock(12500, taken);
    check(taken > 0 && !lol, "a restart while locked relocks without lol");
    write(CONTROL, ENABLE | control(4, 0));
    cycles(2);
    check(div_rst && dut.watchdog_count == '0 && !dut.reference_lost, "the watchdog is cleared at a ratio change");
    wait_lock(12500, taken);
    check(taken > 0 && !lol, "a ratio change while locked relocks without lol");
    write(CONTROL, ENABLE | control(4, 2));
    wait_lock(12500, taken);

    // FDIV LOST AFTER THE SEARCH
    // Between the unit counts, in the middle of the second, at the start of acquisition and in the trim
    for (int stop = 0; stop < 4; stop++) begin
      write(CONTROL, ENABLE | START | control(4, 2));
      wait_state((stop < 2) ? 6 : (stop == 2) ? 8 : 10, 12500, taken);
      if (stop == 0)
        wait (dut.phase == 4'd3);
      else
        cycles((stop == 1) ? 1500 : 2);
      loop.stuck = 1'b1;
      wait_state(CAL_FAIL, 12500, taken);
      cycles(1);
      read(STATUS);
      check(taken > 0 && data[9:8] == 2'd2 && failed_from == ((stop == 0) ? 4'd6 : (stop == 3) ? 4'd10 : 4'd8),
            $sformatf("fdiv lost at stop %0d ends with no fdiv, cause %0d from state %0d", stop, data[9:8], failed_from));
      loop.stuck = 1'b0;
    end

    // GEAR STAGES OF 128 CYCLES
    write(TIMING, 16'((3 << 13) | (7 << 10) | 8));
    stage_loads = 0;
    write(CONTROL, ENABLE | START | control(4, 2));
    wait_lock(15000, taken);
    check(taken > 0 && stage_loads > 0, $sformatf("128-cycle stages lock and load their means (%0d loads)", stage_loads));
    write(TIMING, 16'((3 << 13) | (6 << 10) | 8));

    // START FROM MANUAL MODE
    write(CONTROL, ENABLE | MANUAL | control(4, 2));
    wait_state(MANUAL_STATE, 10, taken);
    write(CONTROL, ENABLE | START | control(4, 2));
    read(STATUS);
    check(data[3:0] == 4'd2, $sformatf("a start written in manual mode starts calibration, state %0d", data[3:0]));
    wait_lock(12500, taken);
    check(taken > 0, "calibration from manual mode locks");

    // SETTLE SWITCH
    // A manual start from idle keeps the switch closed for 1024 cycles, then opens it
    bench_drives = 1'b1;
    write(CONTROL, MANUAL | control(4, 2));
    write(BAND, 16'((8 << 3) | 4));
    check(stn_settle, "settle switch closed while idle");
    write(CONTROL, ENABLE | MANUAL | control(4, 2));
    taken = 0;
    while (stn_settle && taken < 2000) begin
      cycles(1);
      taken++;
    end
    check(taken >= 1024 && taken <= 1027, $sformatf("settle switch opens %0d cycles into the manual loop", taken));
    read(STATUS);
    check(!data[10] && data[3:0] == 4'(MANUAL_STATE), "status shows the settle switch open in manual mode");

    // WATCHDOG AT THE ENDS OF THE RING'S RANGE
    // The dither clock of an 11 GHz and a 2.5 GHz ring, in manual mode. The count peaks at N - 1, with N
    // dither edges a reference period, and a stopped reference is flagged about 21 edges after its last
    // falling edge, 17 after toggle_new rises. The bench sees the flag one edge late.
    for (int k = 0; k < 2; k++) begin
      int edges;
      bench_dither_half = (k == 0) ? 2.0e12 / 11.0e9 : 2.0e12 / 2.5e9;
      force dither_clk = bench_dither;
      cycles(50);
      watchdog_peak = 0;
      cycles(3000);
      $display("watchdog at %0.1f GHz: peak count %0d", (k == 0) ? 11.0 : 2.5, watchdog_peak);
      check(watchdog_peak >= ((k == 0) ? 10 : 2) && watchdog_peak <= ((k == 0) ? 12 : 3),
            $sformatf("watchdog count peaks at %0d", watchdog_peak));
      reference_stopped = 1'b1;
      @(negedge ref_clk);
      force ref_clk = 1'b0;
      edges = 0;
      while (!dut.reference_lost && edges < 40) begin
        @(posedge bench_dither);
        edges++;
      end
      $display("watchdog at %0.1f GHz: flag %0d dither edges after the last reference edge", (k == 0) ? 11.0 : 2.5, edges);
      check(edges >= 20 && edges <= 23, $sformatf("a stopped reference is flagged after %0d dither edges", edges));
      release ref_clk;
      cycles(10);
      reference_stopped = 1'b0;
      check(!dut.reference_lost && lol, "the flag clears once the reference returns and lol stays");
      release dither_clk;
      bench_dither_half = 0.0;
      write(STATUS, 16'h0020);
    end

    check(false_losses == 0, $sformatf("the watchdog flagged %0d losses with the reference running", false_losses));
    check(settle_open_early == 0, $sformatf("settle switch open in %0d cycles of searching or calibration",
                                            settle_open_early));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "anktune_ctrl_tb failed");
    $finish;
  end

endmodule
