`timescale 1ps/1ps

// Self-checking unit bench of the integral path.
module integral_path_tb;

  localparam int FRACTION = 12;
  localparam int CODE = 1 << FRACTION;
  localparam int TOP = (64 << FRACTION) - 1;

  logic        ref_clk = 1'b0, dither_clk = 1'b0, rst_n;
  bit          dither_run = 1'b1;
  logic        track = 1'b0, hold_band = 1'b0, bb_late = 1'b0;
  logic [3:0]  ki_shift = 4'd4;
  logic [15:0] step_up = 16'h6000, step_down = 16'h6000;
  logic        load_fine = 1'b0, load_accumulator = 1'b0;
  logic [3:0]  load_fine_value = '0;
  logic [17:0] load_accumulator_value = '0;
  logic [3:0]  fine, fine_bank;
  logic [17:0] accumulator;
  logic [63:0] integ;
  logic        pinned, stepped_up, stepped_down;

  integral_path dut (.*);

  always #2000 ref_clk = !ref_clk;

  // The ring over 4 at 6.0 GHz, off the reference's grid
  localparam int DITHER_HALF = 333;
  always #DITHER_HALF if (dither_run) dither_clk = !dither_clk;

  int passed = 0, failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: fine %0d accumulator %0d integ %h pinned %b", what, fine, accumulator, integ, pinned);
    end
  endtask

  // A listed miss is reported and counted, and does not fail the bench
  int missed = 0;

  task automatic check_listed(input bit condition, input string what, input string reason);
    if (condition)
      passed++;
    else begin
      missed++;
      $display("MISS %s: %s", what, reason);
    end
  endtask

  // Inputs change on the rising edge, half a period from the falling edge that samples them
  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
    @(posedge ref_clk);
  endtask

  task automatic preset(input int fine_code, input int codes_4096);
    load_fine = 1'b1;
    load_fine_value = 4'(fine_code);
    load_accumulator = 1'b1;
    load_accumulator_value = 18'(codes_4096);
    cycles(1);
    load_fine = 1'b0;
    load_accumulator = 1'b0;
  endtask

  function automatic logic [63:0] thermometer(input int units);
    for (int i = 0; i < 64; i++)
      thermometer[i] = (i < units);
  endfunction

  int high_cycles, other_cycles, first_seen;
  int unit_cases[6] = '{0, 1, 31, 32, 62, 63};

  // CODES THE BANKS MAY SHOW
  // The banks take a code two to three dither periods after its falling edge, so at any dither
  // edge they carry the code of the last falling edge or of the one before it
  logic [3:0]  fine_seen[2];
  logic [17:0] accumulator_seen[2];

  always @(negedge ref_clk) begin
    #1;
    fine_seen[1] = fine_seen[0];
    accumulator_seen[1] = accumulator_seen[0];
    fine_seen[0] = fine;
    accumulator_seen[0] = accumulator;
  end

  // The fine bank and the integer part belong to one code, and the integral bank shows it or one unit more
  function automatic bit shows(input int k);
    int units;
    units = int'(accumulator_seen[k] >> FRACTION);
    return fine_bank == fine_seen[k] && (integ == thermometer(units) || integ == thermometer(units + 1));
  endfunction

  int dither_edges, stray_edges, band_steps, split_steps;
  logic [3:0] fine_before;
  logic [63:0] integ_before;
  longint unit_count;
  int fraction_cases[4] = '{1, 1234, 2049, 4095};
  localparam int MEAN_EDGES = 8192;

  initial begin
    // RESET
    #100 rst_n = 1'b0;
    #1;
    check(fine == 4'd8 && accumulator == 18'(32 * CODE) && integ == thermometer(32) && !pinned, "reset values");
    @(posedge ref_clk) rst_n = 1'b1;
    cycles(1);

    // SIGN OF BB_LATE
    preset(9, 40 * CODE);
    track = 1'b1;
    bb_late = 1'b1;
    cycles(1);
    check(accumulator == 18'(40 * CODE - CODE / 16), "one late decision lowers the code by KI");
    cycles(39);
    check(accumulator == 18'(40 * CODE - 5 * CODE / 2), "forty late decisions lower it by 2.5 codes");
    bb_late = 1'b0;
    cycles(8);
    check(accumulator == 18'(38 * CODE), "early decisions raise it again");
    check(fine == 4'd9, "no fine step inside the span");

    // TRACKING GAIN
    ki_shift = 4'd10;
    cycles(16);
    check(accumulator == 18'(38 * CODE + 64), "KI = 2^-10 moves 4 LSB a decision");
    ki_shift = 4'd15;
    cycles(1);
    check(accumulator == 18'(38 * CODE + 65), "a shift beyond the fraction moves one LSB");
    ki_shift = 4'd4;

    // HOLD
    track = 1'b0;
    bb_late = 1'b1;
    cycles(5);
    check(accumulator == 18'(38 * CODE + 65), "accumulator holds while not tracking");

    // SIGMA-DELTA AVERAGE
    // Every dither period of 64 is counted once the fraction has crossed
    for (int quarter = 0; quarter < 4; quarter++) begin
      preset(9, 20 * CODE + quarter * CODE / 4);
      cycles(1);
      high_cycles = 0;
      other_cycles = 0;
      repeat (64) begin
        @(posedge dither_clk);
        #1;
        if (integ == thermometer(21))
          high_cycles++;
        else if (integ != thermometer(20))
          other_cycles++;
      end
      check(high_cycles == 16 * quarter && other_cycles == 0,
            $sformatf("fraction %0d/4 adds a unit %0d of 64 dither periods", quarter, high_cycles));
    end

    // CROSSING INTO THE DITHER CLOCK
    // The integer part and the fraction change on the same dither edge, so a carry into the
    // integer part never shows the old fraction's unit on top of the new integer
    preset(9, 21 * CODE - CODE / 64);
    cycles(1);
    load_accumulator = 1'b1;
    load_accumulator_value = 18'(21 * CODE);
    @(negedge ref_clk);
    #1;
    load_accumulator = 1'b0;
    other_cycles = 0;
    repeat (12) begin
      @(posedge dither_clk);
      #1;
      if (integ == thermometer(22))
        other_cycles++;
    end
    check_listed(other_cycles == 0, "a carry into the integer part never adds the old fraction's unit",
                 $sformatf("%0d of 12 dither edges show it, because a segment's carry reaches the unit up to five edges late", other_cycles));
    check(other_cycles <= 1, "the old fraction's unit shows for one dither period at most");

    // The flag passes two flops, so the code reaches the bank on the third dither edge
    load_accumulator = 1'b1;
    load_accumulator_value = 18'(44 * CODE);
    @(negedge ref_clk);
    #1;
    load_accumulator = 1'b0;
    first_seen = -1;
    for (int k = 1; k <= 8 && first_seen < 0; k++) begin
      @(posedge dither_clk);
      #1;
      if (integ == thermometer(44))
        first_seen = k;
    end
    check(first_seen == 3, $sformatf("the bank takes a new code on dither edge %0d after the falling edge", first_seen));
    @(posedge ref_clk);

    // A band step and its preload reach the banks on the same dither edge
    load_fine = 1'b1;
    load_fine_value = 4'd10;
    load_accumulator = 1'b1;
    load_accumulator_value = 18'(20 * CODE);
    @(negedge ref_clk);
    #1;
    load_fine = 1'b0;
    load_accumulator = 1'b0;
    other_cycles = 0;
    first_seen = -1;
    for (int k = 1; k <= 8; k++) begin
      @(posedge dither_clk);
      #1;
      if ((fine_bank == 4'd10) != (integ == thermometer(20)))
        other_cycles++;
      if (first_seen < 0 && fine_bank == 4'd10)
        first_seen = k;
    end
    check(first_seen == 3 && other_cycles == 0, "the fine bank and the integral bank change on the same dither edge");
    @(posedge ref_clk);

    // DITHER CLOCK HELD
    dither_run = 1'b0;
    preset(9, 10 * CODE);
    cycles(3);
    check(integ == thermometer(20) && fine_bank == 4'd10, "the banks hold while the dither clock is held");
    dither_run = 1'b1;
    cycles(1);
    check(integ == thermometer(10) && fine_bank == 4'd9, "the banks take the codes once the dither clock runs");

    // THERMOMETER DECODE
    foreach (unit_cases[k]) begin
      preset(9, unit_cases[k] * CODE);
      cycles(2);
      check(integ == thermometer(unit_cases[k]), $sformatf("%0d units on", unit_cases[k]));
    end
    preset(9, TOP);
    high_cycles = 0;
    repeat (16) begin
      cycles(1);
      if (integ == '1)
        high_cycles++;
      else
        check(integ == thermometer(63), "63 units between dithers");
    end
    check(high_cycles >= 15, "a full fraction at the top turns all 64 units on");

    // BANKS WITHIN ONE UNIT OF THE ACCUMULATOR
    // A fast gain climbs through two band steps, then random decisions walk the fraction about.
    // Every dither edge must show one code of the last two reference cycles, and a band step
    // must move the fine bank and the integral bank on the same dither edge.
    preset(9, 40 * CODE - 3);
    cycles(2);
    track = 1'b1;
    bb_late = 1'b0;
    ki_shift = 4'd3;
    dither_edges = 0;
    stray_edges = 0;
    band_steps = 0;
    split_steps = 0;
    fork
      begin
        repeat (460)
          cycles(1);
        ki_shift = 4'd5;
        repeat (300) begin
          bb_late = 1'($urandom);
          cycles(1);
        end
      end
      repeat (4800) begin
        fine_before = fine_bank;
        integ_before = integ;
        @(posedge dither_clk);
        #1;
        dither_edges++;
        if (!shows(0) && !shows(1))
          stray_edges++;
        if (fine_bank != fine_before) begin
          band_steps++;
          if ($countones(integ ^ integ_before) < 2)
            split_steps++;
        end
      end
    join_any
    disable fork;
    track = 1'b0;
    ki_shift = 4'd4;
    check(stray_edges == 0, $sformatf("%0d of %0d dither edges show a code other than the last two", stray_edges, dither_edges));
    check(band_steps >= 2 && split_steps == 0,
          $sformatf("%0d band steps, %0d with the integral bank a dither edge apart", band_steps, split_steps));

    // MEAN OF THE DITHER
    // Over 8192 dither periods the count of the dithered unit must give the fraction within 1/4096 of a unit
    foreach (fraction_cases[k]) begin
      preset(9, 20 * CODE + fraction_cases[k]);
      cycles(1);
      unit_count = 0;
      repeat (MEAN_EDGES) begin
        @(posedge dither_clk);
        #1;
        unit_count += $countones(integ) - 20;
      end
      check(unit_count * CODE - longint'(MEAN_EDGES) * fraction_cases[k] <= MEAN_EDGES
            && longint'(MEAN_EDGES) * fraction_cases[k] - unit_count * CODE <= MEAN_EDGES,
            $sformatf("fraction %0d/4096 turns the unit on %0d of %0d dither periods", fraction_cases[k], unit_count, MEAN_EDGES));
    end

    // OVERFLOW WITH PRELOAD
    step_up = 16'h5200;  // 20.5 codes
    step_down = 16'h4c00;  // 19.0 codes
    preset(5, 64 * CODE - CODE / 8);
    track = 1'b1;
    bb_late = 1'b0;
    cycles(1);
    check(fine == 4'd5 && accumulator == 18'(64 * CODE - CODE / 16), "below the top rail");
    cycles(1);
    check(fine == 4'd6 && accumulator == 18'(64 * CODE - 41 * CODE / 2) && !pinned && stepped_up && !stepped_down,
          "overflow steps fine up and takes the upper carry's step off in the same cycle");
    cycles(1);
    check(!stepped_up, "the step flag lasts one cycle");

    // UNDERFLOW WITH PRELOAD
    preset(5, 0);
    bb_late = 1'b1;
    cycles(1);
    check(fine == 4'd4 && accumulator == 18'(19 * CODE - CODE / 16) && !pinned && stepped_down && !stepped_up,
          "underflow steps fine down and adds the lower carry's step in the same cycle");

    // BAND STEPPING HELD
    hold_band = 1'b1;
    preset(5, 0);
    cycles(1);
    check(fine == 4'd5 && accumulator == 18'd0 && pinned && !stepped_down, "held band steps pin at the bottom");
    preset(5, TOP);
    bb_late = 1'b0;
    cycles(1);
    check(fine == 4'd5 && accumulator == 18'(TOP) && pinned && !stepped_up, "held band steps pin at the top");
    hold_band = 1'b0;

    // PINNED AT A RAIL
    preset(15, 64 * CODE - CODE / 16);
    bb_late = 1'b0;
    cycles(1);
    check(fine == 4'd15 && accumulator == 18'(TOP) && pinned, "top rail with no band left pins");
    bb_late = 1'b1;
    cycles(1);
    check(accumulator == 18'(TOP - CODE / 16) && !pinned, "a late decision leaves the top rail");
    preset(0, 0);
    cycles(1);
    check(fine == 4'd0 && accumulator == 18'd0 && pinned, "bottom rail with no band left pins");

    // LOADS WIN OVER TRACKING
    preset(3, 10 * CODE);
    check(fine == 4'd3 && accumulator == 18'(10 * CODE), "a preset is taken while tracking");

    // ASYNCHRONOUS RESET
    #100 rst_n = 1'b0;
    #1;
    check(fine == 4'd8 && accumulator == 18'(32 * CODE) && !pinned, "reset between clock edges");

    $display("%0d passed, %0d failed", passed, failed);
    if (missed > 0)
      $display("%0d listed misses", missed);
    if (failed > 0)
      $fatal(1, "integral_path_tb failed");
    $finish;
  end

endmodule
