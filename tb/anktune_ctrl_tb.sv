`timescale 1ps/1ps

// Self-checking bench of the anktune_ctrl register port and manual mode.
module anktune_ctrl_tb;

  logic        ref_clk = 1'b0, fdiv = 1'b0, bb_late = 1'b0, rst_n;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [2:0]  coarse;
  logic [3:0]  fine, icp;
  logic [63:0] integ;
  logic        pump_en, pump_cal, div_rst, lock, lol;
  logic [1:0]  ratio;
  logic [15:0] reg_rdata;

  anktune_ctrl dut (.*);

  localparam logic [2:0] CONTROL = 3'd0, STATUS = 3'd1, BAND = 3'd2, TRIM = 3'd3, STEP = 3'd4;
  localparam logic [2:0] ACCUMULATOR = 3'd5, LAST_COUNT = 3'd6;
  localparam logic [15:0] ENABLE = 16'h1, MANUAL = 16'h4;

  // The divided clock runs at the reference rate, as in lock
  always #2000 ref_clk = !ref_clk;
  always @(posedge ref_clk) #300 fdiv = 1'b1;
  always @(negedge ref_clk) #300 fdiv = 1'b0;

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

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    cycles(1);
    reg_we = 1'b0;
  endtask

  // Reads return the 16-bit value in data
  logic [15:0] data;

  task automatic read(input logic [2:0] address);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  function automatic logic [15:0] control(input int ki_shift, input int ratio_code);
    return 16'((ki_shift << 5) | (ratio_code << 3));
  endfunction

  initial begin
    // RESET VALUES
    #100 rst_n = 1'b0;
    #1;
    read(CONTROL);
    check(data == control(10, 2), "control resets to KI 2^-10 and M = 12");
    read(STATUS);
    check(data == 16'd0, "status resets idle");
    read(BAND);
    check(data == 16'((8 << 3) | 4), "band resets to coarse 4, fine 8");
    read(TRIM);
    check(data == 16'd8 && icp == 4'd8, "trim resets to 8");
    read(STEP);
    check(data == 16'h8000, "step resets to 32 codes");
    read(ACCUMULATOR);
    check(data == 16'h8000, "accumulator resets to 32 codes");
    check(!pump_en && div_rst && !pump_cal && !lock && !lol, "pump off and divider held in reset");
    @(posedge ref_clk) rst_n = 1'b1;
    cycles(1);

    // PRESETS WHILE IDLE
    write(BAND, 16'((7 << 3) | 3));
    write(TRIM, 16'd5);
    write(STEP, 16'h5200);
    write(ACCUMULATOR, 16'h0080);
    check(coarse == 3'd3 && fine == 4'd7 && icp == 4'd5, "band and trim presets reach the outputs");
    read(ACCUMULATOR);
    check(data == 16'h0080, "accumulator reads back");
    read(STEP);
    check(data == 16'h5200, "step reads back");
    write(CONTROL, ENABLE | control(4, 1));
    read(STATUS);
    check(!pump_en && div_rst && data == 16'd0, "enable without manual stays idle");

    // MANUAL CLOSED LOOP
    write(CONTROL, ENABLE | MANUAL | control(4, 1));
    read(STATUS);
    check(pump_en && div_rst == 1'b0 && ratio == 2'd1 && data == 16'd1, "manual mode closes the loop");
    bb_late = 1'b1;
    write(BAND, 16'((2 << 3) | 1));
    write(ACCUMULATOR, 16'h4000);
    check(coarse == 3'd3, "band writes are ignored while the loop runs");
    // One decision went by during each write: 1/8 - 2/16 is 0, and the next one underflows
    read(ACCUMULATOR);
    check(fine == 4'd7 && data == 16'h0000, "accumulator writes are ignored while the loop runs");
    cycles(1);
    read(ACCUMULATOR);
    check(fine == 4'd6 && data == 16'h5200 - 16'h0040, "underflow steps fine down with the preload");
    check(!lol, "no loss of lock while a band is left");

    // PINNED AT THE BOTTOM
    write(CONTROL, MANUAL | control(4, 1));
    write(BAND, 16'((0 << 3) | 3));
    write(ACCUMULATOR, 16'h0000);
    write(CONTROL, ENABLE | MANUAL | control(4, 1));
    cycles(2);
    read(STATUS);
    check(lol && data == 16'h0051, "a pinned accumulator with no band left sets lol and pinned");
    bb_late = 1'b0;
    cycles(2);
    read(STATUS);
    check(lol && data == 16'h0011, "lol is sticky after the accumulator leaves the rail");
    write(STATUS, 16'h0010);
    check(!lol, "writing 1 to lol clears it");

    // FDIV COUNT
    cycles(600);
    read(LAST_COUNT);
    check(data == 16'd256, $sformatf("last count %0d over 256 reference cycles", data));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "anktune_ctrl_tb failed");
    $finish;
  end

endmodule
