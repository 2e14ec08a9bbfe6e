`timescale 1ps/1ps

// Reset test of anktune_ctrl that fails on any unknown output bit.
module reset_test;

  localparam int OUTPUT_BITS = 84;
  localparam int READ_BITS = 32 * 16;

  logic        ref_clk = 1'b0, fdiv = 1'b0, dither_clk = 1'b0, bb_late = 1'b0, rst_n;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [2:0]  coarse;
  logic [3:0]  fine, icp;
  logic [63:0] integ;
  logic        pump_en, pump_cal, div_rst, pfd_rst, lock, lol, stn_settle;
  logic [1:0]  ratio;
  logic [15:0] reg_rdata;

  anktune_ctrl dut (.*);

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {coarse, fine, integ, icp, pump_en, pump_cal, ratio, div_rst, pfd_rst, lock, lol, stn_settle};

  logic [OUTPUT_BITS+READ_BITS-1:0] unknown = '0;

  // Every register is read back, so reg_rdata is checked at all 32 addresses
  task automatic sample();
    for (int address = 0; address < 32; address++) begin
      reg_addr = 5'(address);
      #1;
      for (int i = 0; i < 16; i++)
        if ($isunknown(reg_rdata[i]))
          unknown[OUTPUT_BITS + 16 * address + i] = 1'b1;
    end
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
  endtask

  initial begin
    // Reset is asserted from an unknown level, as at power-up, before any clock edge
    #100 rst_n = 1'b0;
    #1 sample();

    // CLOCKS UNDER RESET
    repeat (4) begin
      #1000 ref_clk = 1'b1; fdiv = 1'b1; dither_clk = 1'b1; bb_late = !bb_late;
      #1000 ref_clk = 1'b0; fdiv = 1'b0; dither_clk = 1'b0;
    end
    sample();

    // RELEASE
    rst_n = 1'b1;
    repeat (300) begin
      #2000 ref_clk = 1'b1; fdiv = 1'b1; dither_clk = 1'b1; bb_late = !bb_late;
      #2000 ref_clk = 1'b0; fdiv = 1'b0; dither_clk = 1'b0;
    end
    sample();

    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != 0)
      $fatal(1, "reset_test: %0d output bits are unknown", $countones(unknown));
    $finish;
  end

endmodule
