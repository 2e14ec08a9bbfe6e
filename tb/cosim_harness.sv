`timescale 1ps/1ps

// Bench wrapper that runs anktune_ctrl inside ngspice through d_cosim, preset for a manual closed loop.
module cosim_harness (
  input  logic [3:0]  analog_in,     // ref_clk, bb_late, fdiv, dither_clk
  output logic [31:0] integ_high,    // integ[63:32]
  output logic [31:0] integ_low,     // integ[31:0]
  output logic [17:0] codes,         // stn_settle, coarse, fine, icp, pump_en, pump_cal, ratio, div_rst, pfd_rst
  output logic [17:0] accumulator    // 6.12, not bridged
);

  // INPUTS
  // The adc bridges report an unknown level between their thresholds, and a 1-x-0
  // sequence would clock a negedge flop twice. Every input holds its last known level.
  logic ref_clk = 1'b0, bb_late = 1'b0, fdiv = 1'b0, dither_clk = 1'b0;

  always @(analog_in[3]) if (!$isunknown(analog_in[3])) ref_clk    = analog_in[3];
  always @(analog_in[2]) if (!$isunknown(analog_in[2])) bb_late    = analog_in[2];
  always @(analog_in[1]) if (!$isunknown(analog_in[1])) fdiv       = analog_in[1];
  always @(analog_in[0]) if (!$isunknown(analog_in[0])) dither_clk = analog_in[0];

  // DUT
  logic        rst_n;
  logic [2:0]  coarse;
  logic [3:0]  fine, icp;
  logic [63:0] integ;
  logic        pump_en, pump_cal, div_rst, pfd_rst, lock, lol, stn_settle;
  logic [1:0]  ratio;
  logic [15:0] reg_rdata;

  anktune_ctrl dut (
    .ref_clk   (ref_clk),
    .fdiv      (fdiv),
    .dither_clk (dither_clk),
    .bb_late   (bb_late),
    .rst_n     (rst_n),
    .coarse    (coarse),
    .fine      (fine),
    .integ     (integ),
    .icp       (icp),
    .pump_en   (pump_en),
    .pump_cal  (pump_cal),
    .ratio     (ratio),
    .div_rst   (div_rst),
    .pfd_rst   (pfd_rst),
    .reg_addr  (5'd0),
    .reg_wdata (16'd0),
    .reg_we    (1'b0),
    .reg_rdata (reg_rdata),
    .lock      (lock),
    .lol       (lol),
    .stn_settle(stn_settle)
  );

  // OUTPUTS
  // d_cosim starts every output at 0 before the first time step. The deck inverts
  // the bits whose preset is 1 and the harness sends each bit XOR its preset, so the
  // analog nodes hold the preset codes from the operating point onwards.
  logic [31:0] mask_high, mask_low;
  logic [17:0] mask_codes;
  logic [17:0] code_bits;
  logic [6:0]  units;

  // DIVIDER START
  // The dividers are held in reset until +release: (ps), as the start-up sequencer
  // holds them while the oscillator starts, so that they count from a known state. The
  // PFD stays held until the first divided edge after that, and is released on a falling
  // reference edge, as the logic releases it.
  logic        divider_hold = 1'b0, pfd_hold = 1'b0;
  integer      release_ps = 0;

  assign code_bits   = {stn_settle, coarse, fine, icp, pump_en, pump_cal, ratio, div_rst | divider_hold, pfd_rst | pfd_hold};
  assign units       = 7'($countones(integ));
  assign integ_high  = integ[63:32] ^ mask_high;
  assign integ_low   = integ[31:0] ^ mask_low;
  assign codes       = code_bits ^ mask_codes;
  assign accumulator = dut.integral.accumulator;

  // PRESET
  integer preset_coarse, preset_fine, preset_accumulator, preset_icp, preset_ki_shift;
  integer preset_ratio, preset_step, trace;
  string  trace_name;

  function automatic void need(input bit found, input string name);
    if (!found) begin
      $display("Error: cosim_harness: plusarg +%s: is missing", name);
      $finish;
    end
  endfunction

  initial begin
    rst_n = 1'b1;
    need($value$plusargs("coarse:%d", preset_coarse), "coarse");
    need($value$plusargs("fine:%d", preset_fine), "fine");
    need($value$plusargs("accumulator:%d", preset_accumulator), "accumulator");
    need($value$plusargs("icp:%d", preset_icp), "icp");
    need($value$plusargs("ki_shift:%d", preset_ki_shift), "ki_shift");
    need($value$plusargs("ratio:%d", preset_ratio), "ratio");
    need($value$plusargs("step:%d", preset_step), "step");
    need($value$plusargs("mask_high:%h", mask_high), "mask_high");
    need($value$plusargs("mask_low:%h", mask_low), "mask_low");
    need($value$plusargs("mask_codes:%h", mask_codes), "mask_codes");
    need($value$plusargs("trace:%s", trace_name), "trace");
    need($value$plusargs("release:%d", release_ps), "release");
    divider_hold = (release_ps > 0);
    pfd_hold = (release_ps > 0);
    trace = $fopen(trace_name, "w");
    if (trace == 0) begin
      $display("Error: cosim_harness: cannot open %s", trace_name);
      $finish;
    end
    $fdisplay(trace, "time_ps accumulator fine units coarse");

    // Pulse reset once every process waits on its edges, then load the preset by
    // backdoor. The nonblocking loads are queued after the reset values, so they win.
    #0 rst_n = 1'b0;
    #0 rst_n = 1'b1;
    dut.enable                    <= 1'b1;
    dut.manual                    <= 1'b1;
    dut.ratio_request             <= 2'(preset_ratio);
    dut.ratio                     <= 2'(preset_ratio);
    dut.tracking_shift            <= 4'(preset_ki_shift);
    dut.gain_shift                <= 4'(preset_ki_shift);
    dut.coarse                    <= 3'(preset_coarse);
    dut.icp                       <= 4'(preset_icp);
    dut.common_step               <= 16'(preset_step);
    dut.state                     <= dut.MANUAL;
    dut.phase                     <= 4'd2;
    dut.div_rst                   <= 1'b0;
    dut.pump_en                   <= 1'b1;
    dut.pfd_release               <= 1'b1;
    dut.track                     <= 1'b1;
    dut.integral.fine             <= 4'(preset_fine);
    dut.integral.accumulator      <= 18'(preset_accumulator);
    dut.integral.units                <= thermometer(preset_accumulator >>> 12);
    dut.integral.dither.units_held    <= thermometer(preset_accumulator >>> 12);
    dut.integral.dither.fraction_held <= 12'(preset_accumulator);
    dut.integral.dither.held          <= 12'(preset_accumulator % 4096);
    dut.integral.dither.fine_bank_n   <= ~4'(preset_fine);
    dut.integral.dither.integ_n       <= ~thermometer(preset_accumulator >>> 12);
    $fstrobe(trace, "%0t %0d %0d %0d %0d", $time, accumulator, dut.fine_code, units, coarse);

    #1;
    if (accumulator !== 18'(preset_accumulator)) begin
      $display("Error: cosim_harness: accumulator %0d differs from the preset %0d", accumulator, preset_accumulator);
      $finish;
    end
    if ({integ, code_bits} !== {mask_high, mask_low, mask_codes}) begin
      $display("Error: cosim_harness: outputs %h %h differ from the preset %h %h %h",
               integ, code_bits, mask_high, mask_low, mask_codes);
      $finish;
    end
  end

  initial begin
    #1;
    if (release_ps > 1) begin
      #(release_ps - 1);
      divider_hold = 1'b0;
      @(posedge fdiv);
      @(negedge ref_clk);
      pfd_hold = 1'b0;
    end
  end

  function automatic logic [63:0] thermometer(input integer count);
    for (int i = 0; i < 64; i++)
      thermometer[i] = (i < count);
  endfunction

  // TRACE
  // The reference-domain fine code beside the accumulator, and the units that the bank holds at the edge
  always @(negedge ref_clk) begin
    $fstrobe(trace, "%0t %0d %0d %0d %0d", $time, accumulator, dut.fine_code, units, coarse);
    $fflush(trace);
  end

  final $fclose(trace);

endmodule
