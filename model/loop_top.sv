// Loop model top: the control logic closed around the model of the analog blocks.
module loop_top;

  timeunit 1ps;
  timeprecision 1fs;

  localparam logic [4:0] CONTROL     = 5'd0;
  localparam logic [4:0] BAND        = 5'd2;
  localparam logic [4:0] TRIM        = 5'd3;
  localparam logic [4:0] STEP        = 5'd4;
  localparam logic [4:0] ACCUMULATOR = 5'd5;
  localparam logic [4:0] TRACKING    = 5'd7;
  localparam logic [4:0] JITTER      = 5'd8;
  localparam logic [4:0] TARGET      = 5'd12;

  logic        ref_clk, fdiv, bb_late, rst_n;
  logic [2:0]  coarse;
  logic [3:0]  fine_bank, icp;
  logic [63:0] integ;
  logic        pump_en, pump_cal, div_rst, pfd_rst;
  logic [1:0]  ratio;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we, lock, lol, stn_settle, noise_en;
  real         temperature;

  // The model stands in for the dither clock and takes the codes that the logic hands to it
  logic        dither_clk = 1'b0;
  logic [3:0]  fine;
  logic [17:0] accumulator;
  assign fine        = ctrl.fine_code;
  assign accumulator = ctrl.accumulator;

  anktune_ctrl ctrl (
    .ref_clk, .fdiv, .dither_clk, .bb_late, .rst_n,
    .coarse, .fine (fine_bank), .integ, .icp, .pump_en, .pump_cal, .ratio, .div_rst, .pfd_rst,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .lock, .lol, .stn_settle
  );

  anktune_model #(.RUN_AHEAD(1)) model (
    .coarse, .fine, .accumulator, .icp, .pump_en, .pump_cal, .ratio, .div_rst, .pfd_rst,
    .temperature, .noise_en,
    .ref_clk, .fdiv, .bb_late
  );

  // SETTINGS
  string  scenario, trace_file;
  int     preset_coarse, preset_fine, preset_icp, preset_ki_shift, preset_ratio, start_ki_shift;
  int     jitter_code, target_code;
  real    preset_accumulator, preset_step;
  longint run_cycles, ramp_start, ramp_cycles, gear_cycles, move_start, move_cycles;
  real    temp_start, temp_rate, ramp_from, move_rate;
  int     noise_flag;

  function automatic int number(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "loop_top: +%s is missing", name);
    return value;
  endfunction

  function automatic real real_number(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "loop_top: +%s is missing", name);
    return value;
  endfunction

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge ref_clk);
    reg_we    = 1'b0;
  endtask

  function automatic logic [15:0] fixed_point(input real codes);
    if (codes < 0.0 || codes >= 64.0)
      $fatal(1, "loop_top: %g codes do not fit the 6.10 register", codes);
    return 16'($rtoi(codes * 1024.0 + 0.5));
  endfunction

  function automatic logic [15:0] control_word(input bit manual, input bit start);
    return {7'd0, 4'(FAST_SHIFT), 2'(preset_ratio), manual, start, 1'b1};
  endfunction

  localparam int FAST_SHIFT = 4;

  // STIMULUS
  initial begin
    rst_n     = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "loop_top: +scenario is missing");
    run_cycles  = longint'(number("cycles"));
    noise_flag  = number("noise");
    noise_en    = noise_flag != 0;
    preset_ratio = number("ratio");
    temp_start  = real_number("temp_start");
    temp_rate   = 0.0;
    ramp_start  = 0;
    ramp_cycles = 0;
    move_rate   = 0.0;
    move_start  = 0;
    move_cycles = 0;
    if ($test$plusargs("temp_rate")) begin
      temp_rate   = real_number("temp_rate");
      ramp_from   = real_number("ramp_from");
      ramp_start  = longint'(number("ramp_start"));
      ramp_cycles = longint'(number("ramp_cycles"));
    end
    // an unjudged move from the start temperature to where the ramp begins
    if ($test$plusargs("move_rate")) begin
      move_rate   = real_number("move_rate");
      move_start  = longint'(number("move_start"));
      move_cycles = longint'(number("move_cycles"));
    end
    temperature = temp_start;

    // Reset is released after two falling edges of ref_clk, which apply it to every flop even
    // where the simulator starts rst_n low without an edge.
    repeat (2) @(negedge ref_clk);
    rst_n = 1'b1;

    if (scenario == "preset") begin
      preset_coarse      = number("coarse");
      preset_fine        = number("fine");
      preset_icp         = number("icp");
      preset_ki_shift    = number("ki_shift");
      preset_accumulator = real_number("accumulator");
      preset_step        = real_number("step");
      // an optional fast gain for the first cycles, then the tracking gain
      start_ki_shift = preset_ki_shift;
      gear_cycles = 0;
      if ($test$plusargs("start_ki_shift")) begin
        start_ki_shift = number("start_ki_shift");
        gear_cycles = longint'(number("gear_cycles"));
      end
      write_register(BAND, 16'({preset_fine[3:0], preset_coarse[2:0]}));
      write_register(TRIM, 16'(preset_icp));
      write_register(STEP, fixed_point(preset_step));
      write_register(ACCUMULATOR, fixed_point(preset_accumulator));
      write_register(TRACKING, 16'(start_ki_shift));
      write_register(CONTROL, control_word(1'b1, 1'b0));
      if (gear_cycles > 0) begin
        repeat (gear_cycles) @(posedge ref_clk);
        write_register(TRACKING, 16'(preset_ki_shift));
      end
    end else if (scenario == "cold") begin
      // the logic's own calibration, with the trim target and the jitter estimate of the budget
      preset_ki_shift = number("ki_shift");
      jitter_code     = number("jitter_code");
      target_code     = number("target_code");
      write_register(TRACKING, 16'(preset_ki_shift));
      write_register(JITTER, 16'(jitter_code));
      write_register(TARGET, 16'(target_code));
      write_register(CONTROL, control_word(1'b0, 1'b1));
    end else
      $fatal(1, "loop_top: unknown scenario %s", scenario);
  end

  // The register port is combinational on read, and the stimulus has finished writing by the end
  task automatic report_registers();
    logic [15:0] value;
    reg_addr = 5'd1;
    #0.001;
    value = reg_rdata;
    $display("logic_state = %0d", value[3:0]);
    $display("lock = %0d", value[4]);
    $display("lol = %0d", value[5]);
    $display("cal_fail = %0d", value[6]);
    $display("fail_cause = %0d", value[9:8]);
    reg_addr = 5'd3;
    #0.001;
    $display("trim = %0d", reg_rdata[3:0]);
    reg_addr = 5'd4;
    #0.001;
    $display("step_codes = %.4f", real'(reg_rdata) / 1024.0);
    reg_addr = 5'd10;
    #0.001;
    $display("unit_count = %0d", reg_rdata);
    reg_addr = 5'd7;
    #0.001;
    $display("tracking_shift = %0d", reg_rdata[11:8]);
    reg_addr = 5'd11;
    #0.001;
    $display("trim_shift_codes = %.4f", real'($signed(reg_rdata)) / 1024.0);
  endtask

  // TEMPERATURE AND LENGTH
  longint cycle;
  initial cycle = 0;

  always @(posedge ref_clk) begin
    cycle <= cycle + 1;
    if (move_rate != 0.0 && cycle >= move_start && cycle < move_start + move_cycles)
      temperature <= temp_start + move_rate * real'(cycle - move_start + 1) * model.period;
    if (temp_rate != 0.0 && cycle >= ramp_start && cycle < ramp_start + ramp_cycles)
      temperature <= ramp_from + temp_rate * real'(cycle - ramp_start + 1) * model.period;
    if (cycle + 1 >= run_cycles) begin
      $display("cycles = %0d", cycle + 1);
      $display("fdiv_edges = %0d", edges);
      report_registers();
      if (trace_open) begin
        for (int i = 0; i < block_records; i++)
          $fwrite(trace, "%u", block[96 * i +: 96]);
        $fclose(trace);
      end
      $finish;
    end
  end

  // TRACE
  // One record for every rising fdiv edge: time in units of 10 ps, phase error in fs (positive when
  // fdiv is late), and the codes and flags.
  int     trace;
  bit     trace_open;
  longint edges;
  logic [31:0] status;

  // Records are written a block at a time, which %u writes least significant word first, so the
  // file is the same as one written record by record
  localparam int BLOCK = 64;
  logic [96 * BLOCK - 1:0] block;
  int     block_records = 0;
  initial begin
    edges = 0;
    trace_open = $value$plusargs("trace=%s", trace_file);
    if (trace_open) begin
      trace = $fopen(trace_file, "wb");
      if (trace == 0)
        $fatal(1, "loop_top: cannot open %s", trace_file);
    end
  end

  // The bank's count carries the dither's share of a unit, so the record rounds it with a first-order
  // residue of its own, and the mean count over records is the bank's mean count.
  real    trace_residue = 0.0;
  int     trace_units;

  always @(posedge fdiv) begin
    real error_fs;
    edges <= edges + 1;
    trace_residue += model.bank_units - $floor(model.bank_units);
    trace_units = $rtoi($floor(model.bank_units));
    if (trace_residue >= 1.0) begin
      trace_residue -= 1.0;
      trace_units += 1;
    end
    error_fs = model.phase_error * 1.0e15;
    if (error_fs > 2.0e9)
      error_fs = 2.0e9;
    if (error_fs < -2.0e9)
      error_fs = -2.0e9;
    status = {9'd0, icp, temp_rate != 0.0 && cycle >= ramp_start && cycle < ramp_start + ramp_cycles,
              div_rst, pump_en, lol, lock, 7'(trace_units), coarse, 4'(model.bank_fine)};
    if (trace_open) begin
      block[96 * block_records +: 96] = {status, 32'($rtoi(error_fs)), 32'(longint'($realtime / 10.0))};
      block_records++;
      if (block_records == BLOCK) begin
        $fwrite(trace, "%u", block);
        block_records = 0;
      end
    end
  end

endmodule
