// Control top of the anktune PLL: registers, manual presets and the integral path.
module anktune_ctrl (
  input  logic        ref_clk,
  input  logic        fdiv,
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

  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        lock,
  output logic        lol
);

  localparam logic [2:0] CONTROL     = 3'd0;
  localparam logic [2:0] STATUS      = 3'd1;
  localparam logic [2:0] BAND        = 3'd2;
  localparam logic [2:0] TRIM        = 3'd3;
  localparam logic [2:0] STEP        = 3'd4;
  localparam logic [2:0] ACCUMULATOR = 3'd5;
  localparam logic [2:0] LAST_COUNT  = 3'd6;

  localparam logic [2:0] STATE_IDLE   = 3'd0;
  localparam logic [2:0] STATE_MANUAL = 3'd1;

  // CONTROL REGISTERS
  logic        enable, start, manual;
  logic [3:0]  ki_shift;
  logic [15:0] band_step;
  logic        running, pinned;

  // The register shows the accumulator to 10 fractional bits, so its two lowest bits are not read.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [17:0] accumulator;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] accumulator_register;
  assign accumulator_register = accumulator[17:2];

  assign running = enable && manual;

  logic write_control, write_status, write_band, write_trim, write_step, write_accumulator;
  assign write_control     = reg_we && reg_addr == CONTROL;
  assign write_status      = reg_we && reg_addr == STATUS;
  assign write_band        = reg_we && reg_addr == BAND;
  assign write_trim        = reg_we && reg_addr == TRIM;
  assign write_step        = reg_we && reg_addr == STEP;
  assign write_accumulator = reg_we && reg_addr == ACCUMULATOR;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable    <= 1'b0;
      start     <= 1'b0;
      manual    <= 1'b0;
      ratio     <= 2'd2;
      ki_shift  <= 4'd10;
      coarse    <= 3'd4;
      icp       <= 4'd8;
      band_step <= 16'h8000;
      lol       <= 1'b0;
    end else begin
      if (write_control) begin
        enable   <= reg_wdata[0];
        start    <= reg_wdata[1];
        manual   <= reg_wdata[2];
        ratio    <= reg_wdata[4:3];
        ki_shift <= reg_wdata[8:5];
      end
      // Band and accumulator are presets and are ignored while the loop runs, so that
      // every fine change in closed loop comes with its preload.
      if (write_band && !running)
        coarse <= reg_wdata[2:0];
      if (write_trim)
        icp <= reg_wdata[3:0];
      if (write_step)
        band_step <= reg_wdata;
      if (running && pinned)
        lol <= 1'b1;
      else if (write_status && reg_wdata[4])
        lol <= 1'b0;
    end

  // INTEGRAL PATH
  integral_path integral (
    .ref_clk                (ref_clk),
    .rst_n                  (rst_n),
    .track                  (running),
    .bb_late                (bb_late),
    .ki_shift               (ki_shift),
    .band_step              (band_step),
    .load_fine              (write_band && !running),
    .load_fine_value        (reg_wdata[6:3]),
    .load_accumulator       (write_accumulator && !running),
    .load_accumulator_value ({reg_wdata, 2'b00}),
    .fine                   (fine),
    .accumulator            (accumulator),
    .integ                  (integ),
    .pinned                 (pinned)
  );

  // FDIV COUNT
  // The count crosses into the reference domain in Gray code through two flops.
  logic [11:0] fdiv_count, fdiv_gray, gray_meta, gray_sync, window_start, last_count;
  logic [7:0]  window;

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
      gray_meta    <= '0;
      gray_sync    <= '0;
      window       <= '0;
      window_start <= '0;
      last_count   <= '0;
    end else begin
      gray_meta <= fdiv_gray;
      gray_sync <= gray_meta;
      window    <= window + 8'd1;
      if (window == 8'hff) begin
        last_count   <= from_gray(gray_sync) - window_start;
        window_start <= from_gray(gray_sync);
      end
    end

  // OUTPUTS
  assign pump_en  = running;
  assign div_rst  = !running;
  assign pump_cal = 1'b0;
  assign lock     = 1'b0;

  // REGISTER READ
  always_comb
    case (reg_addr)
      CONTROL:     reg_rdata = {7'd0, ki_shift, ratio, manual, start, enable};
      STATUS:      reg_rdata = {9'd0, pinned, 1'b0, lol, lock, running ? STATE_MANUAL : STATE_IDLE};
      BAND:        reg_rdata = {9'd0, fine, coarse};
      TRIM:        reg_rdata = {12'd0, icp};
      STEP:        reg_rdata = band_step;
      ACCUMULATOR: reg_rdata = accumulator_register;
      LAST_COUNT:  reg_rdata = {4'd0, last_count};
      default:     reg_rdata = 16'd0;
    endcase

endmodule
