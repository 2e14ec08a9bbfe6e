// Real-number model of the analog blocks of anktune, advanced from event to event in closed form.
module anktune_model (
  input  logic [2:0]  coarse,
  input  logic [3:0]  fine,          // the logic's reference-domain codes, before its dither clock
  input  logic [17:0] accumulator,   // 6.12
  input  logic [3:0]  icp,
  input  logic        pump_en,
  input  logic        pump_cal,
  input  logic [1:0]  ratio,
  input  logic        div_rst,
  input  logic        pfd_rst,
  input  real         temperature,   // C
  input  logic        noise_en,

  output logic        ref_clk,
  output logic        fdiv,
  output logic        bb_late
);

  // An event that moves no output may run ahead of the simulator's time where nothing but the
  // model's own edges moves its inputs between them, as in loop_top. A bench that drives the
  // inputs at times of its own leaves this off.
  parameter bit RUN_AHEAD = 0;

  timeunit 1ps;
  timeprecision 1fs;

  localparam real NEVER = 1.0e30;
  localparam int COARSE_CODES = 8;
  localparam int FINE_CODES = 16;
  localparam int TABLE_SIZE = 64;
  localparam int DRIFT_SIZE = 256;

  // The logic's codes land on the falling edge of ref_clk in the same time step as the edge
  // itself, so the model reads its inputs this long after every falling edge.
  localparam real INPUT_SETTLE = 1.0e-12;

  // PARAMETERS
  real params[string];

  function automatic real param(input string name);
    if (!params.exists(name))
      $fatal(1, "anktune_model: parameter %s is missing", name);
    return params[name];
  endfunction

  function automatic int count(input string name);
    real value = param(name);
    if (value != $floor(value) || value < 0)
      $fatal(1, "anktune_model: parameter %s is not a count: %g", name, value);
    return int'(value);
  endfunction

  task automatic read_params();
    string file, line, name, rest;
    int fd, found, cut;
    real value;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "anktune_model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "anktune_model: cannot open %s", file);
    while ($fgets(line, fd) != 0) begin
      cut = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" && cut < 0)
          cut = i;
      if (cut >= 0)
        line = line.substr(0, cut - 1);
      name = "";
      rest = "";
      found = $sscanf(line, "%s %s", name, rest);
      if (found <= 0 || name == "")
        continue;
      if (found != 2 || $sscanf(rest, "%f", value) != 1)
        $fatal(1, "anktune_model: cannot read line '%s' of %s", line, file);
      if (params.exists(name))
        $fatal(1, "anktune_model: parameter %s is given twice", name);
      params[name] = value;
    end
    $fclose(fd);
  endtask

  // RING TABLES
  real band_f0[COARSE_CODES][FINE_CODES], band_f63[COARSE_CODES][FINE_CODES];
  bit  band_known[COARSE_CODES][FINE_CODES];
  bit  band_interpolated[COARSE_CODES][FINE_CODES];
  real step_codes[COARSE_CODES][FINE_CODES];     // carry from fine k to k + 1
  bit  step_known[COARSE_CODES][FINE_CODES];
  real kvco_v[TABLE_SIZE], kvco_share[TABLE_SIZE], kvco_slope[TABLE_SIZE];
  int  kvco_points;
  real kvco_scale;
  int  drift_rows;
  int  drift_coarse[DRIFT_SIZE], drift_fine[DRIFT_SIZE], drift_integ[DRIFT_SIZE];
  real drift_temp[DRIFT_SIZE], drift_ratio[DRIFT_SIZE];
  real corner_temp;

  // Drift rows grouped by band, each group in file order, and the bands whose rows give the drift of
  // every band, both found once from the table
  int  band_row[DRIFT_SIZE];
  int  band_first[COARSE_CODES][FINE_CODES], band_rows[COARSE_CODES][FINE_CODES];
  int  drift_low[COARSE_CODES][FINE_CODES], drift_high[COARSE_CODES][FINE_CODES];
  real drift_share[COARSE_CODES][FINE_CODES];

  // the ring fitted inside the transistor deck replaces the tables when it is given
  bit  fitted;
  real fit_f0, fit_kvco, fit_unit, fit_units;

  // OTHER BLOCKS
  real vdd, vcm, r_ohm, c2, tau;
  real icp_table[16];
  real mismatch, cal_current, reset_pulse, pfd_offset, restart_tau;
  real bbpd_offset, duty, div_delay, period;
  real sigma_reference, sigma_bbpd, sigma_ring;
  longint unsigned seed_state;

  // BAND SHAPE
  // The ring's period grows linearly with the capacitance switched on, so every band is straight in
  // period between its frequencies at integral 0 and 63.
  function automatic real band_frequency(input int c, input int k, input real units);
    return 1.0 / (1.0 / band_f0[c][k] + units * (1.0 / band_f63[c][k] - 1.0 / band_f0[c][k]) / 63.0);
  endfunction

  function automatic real band_units(input int c, input int k, input real f);
    return 63.0 * (1.0 / f - 1.0 / band_f0[c][k]) / (1.0 / band_f63[c][k] - 1.0 / band_f0[c][k]);
  endfunction

  // Step of the carry from fine k to k + 1: the count in fine k that meets fine k + 1 at integral 0
  function automatic real band_step(input int c, input int k);
    return band_units(c, k, band_f0[c][k + 1]);
  endfunction

  // The vco bench gives a carry's step as the distance of the two bands at integral 0 over their mean
  // unit in frequency. A band carried from a known one at that step, with the known band's unit in
  // period, has a unit in frequency that depends on where it lies, so it is found by iteration. Each
  // pass shrinks the error some fifty times.
  function automatic real carried_f0(input real f0, input real period_unit, input real codes);
    real unit, f;
    unit = (f0 - 1.0 / (1.0 / f0 + 63.0 * period_unit)) / 63.0;
    f = f0 - codes * unit;
    /*verilator unroll_disable*/
    repeat (20)
      f = f0 - codes * (unit + (f - 1.0 / (1.0 / f + 63.0 * period_unit)) / 63.0) / 2.0;
    return f;
  endfunction

  task automatic load_tables();
    int rows, c, k;
    real period_unit;
    bit grew;
    vdd         = param("vdd_v");
    period      = 1.0 / param("ref_hz");
    corner_temp = param("corner_temp_c");
    vcm         = param("vcm_v");
    r_ohm       = param("r_ohm");
    c2          = param("c2_f");
    tau         = r_ohm * c2;
    mismatch    = param("mismatch");
    cal_current = param("cal_a");
    reset_pulse = param("reset_pulse_s");
    pfd_offset  = param("pfd_pump_offset_s");
    restart_tau = param("restart_s") / $ln(10.0);
    bbpd_offset = param("bbpd_offset_s");
    duty        = param("div_duty");
    div_delay   = param("div_delay_s");
    sigma_reference = param("noise_reference_s");
    sigma_bbpd      = param("noise_bbpd_s");
    sigma_ring      = $sqrt(param("noise_ring_s") ** 2 + param("noise_pump_s") ** 2);
    for (int code = 0; code < 16; code++)
      icp_table[code] = param($sformatf("icp_%0d_a", code));
    if (vcm <= 0.0 || vcm >= vdd)
      $fatal(1, "anktune_model: vcm %g V lies outside the rails", vcm);
    if (tau <= 0.0 || duty <= 0.0 || duty >= 1.0 || period <= 0.0 || restart_tau <= 0.0)
      $fatal(1, "anktune_model: R C2, the reference period, the pump restart and the fdiv duty must be positive");

    // a ring fitted in the transistor deck needs none of the tables
    fitted = params.exists("fit_f0_hz");
    if (fitted) begin
      fit_f0    = param("fit_f0_hz");
      fit_kvco  = param("fit_kvco_hz_per_v");
      fit_unit  = param("fit_unit_hz");
      fit_units = param("fit_units");
      return;
    end
    kvco_scale = param("kvco_loop_scale");

    rows = count("band_count");
    for (int i = 0; i < rows; i++) begin
      c = count($sformatf("band_%0d_coarse", i));
      k = count($sformatf("band_%0d_fine", i));
      if (c >= COARSE_CODES || k >= FINE_CODES)
        $fatal(1, "anktune_model: band %0d/%0d out of range", c, k);
      band_f0[c][k]    = param($sformatf("band_%0d_f0_hz", i));
      band_f63[c][k]   = param($sformatf("band_%0d_f63_hz", i));
      band_known[c][k] = 1;
    end
    rows = count("step_count");
    for (int i = 0; i < rows; i++) begin
      c = count($sformatf("step_%0d_coarse", i));
      k = count($sformatf("step_%0d_fine", i));
      if (c >= COARSE_CODES || k >= FINE_CODES - 1)
        $fatal(1, "anktune_model: carry %0d/%0d out of range", c, k);
      step_codes[c][k] = param($sformatf("step_%0d_codes", i));
      step_known[c][k] = 1;
    end

    // Bands that were not measured follow from a measured neighbour through the carry's step in
    // integral codes, with the neighbour's unit in period.
    do begin
      grew = 0;
      /*verilator unroll_disable*/
      for (c = 0; c < COARSE_CODES; c++)
        for (k = 0; k < FINE_CODES; k++)
          if (band_known[c][k]) begin
            period_unit = (1.0 / band_f63[c][k] - 1.0 / band_f0[c][k]) / 63.0;
            if (k + 1 < FINE_CODES && step_known[c][k] && !band_known[c][k + 1]) begin
              band_f0[c][k + 1]    = carried_f0(band_f0[c][k], period_unit, step_codes[c][k]);
              band_f63[c][k + 1]   = 1.0 / (1.0 / band_f0[c][k + 1] + 63.0 * period_unit);
              band_known[c][k + 1] = 1;
              grew = 1;
            end
            if (k > 0 && step_known[c][k - 1] && !band_known[c][k - 1]) begin
              band_f0[c][k - 1]    = carried_f0(band_f0[c][k], period_unit, -step_codes[c][k - 1]);
              band_f63[c][k - 1]   = 1.0 / (1.0 / band_f0[c][k - 1] + 63.0 * period_unit);
              band_known[c][k - 1] = 1;
              grew = 1;
            end
          end
    end while (grew);

    // A band between two measured ones with no chain of carries to them, which only the band search
    // can probe, takes a period interpolated in the fine code.
    /*verilator unroll_disable*/
    for (c = 0; c < COARSE_CODES; c++)
      for (k = 0; k < FINE_CODES; k++)
        if (!band_known[c][k]) begin
          int below, above;
          real share;
          below = -1;
          above = -1;
          for (int j = k - 1; j >= 0 && below < 0; j--)
            if (band_known[c][j] && !band_interpolated[c][j])
              below = j;
          for (int j = k + 1; j < FINE_CODES && above < 0; j++)
            if (band_known[c][j] && !band_interpolated[c][j])
              above = j;
          if (below >= 0 && above >= 0) begin
            share = real'(k - below) / real'(above - below);
            band_f0[c][k]  = 1.0 / ((1.0 - share) / band_f0[c][below] + share / band_f0[c][above]);
            band_f63[c][k] = 1.0 / ((1.0 - share) / band_f63[c][below] + share / band_f63[c][above]);
            band_known[c][k] = 1;
            band_interpolated[c][k] = 1;
          end
        end

    // A coarse code with no band at a fine code takes the geometric mean of its two neighbours there,
    // for the coarse search's probes.
    /*verilator unroll_disable*/
    for (c = 1; c < COARSE_CODES - 1; c++)
      for (k = 0; k < FINE_CODES; k++)
        if (!band_known[c][k] && band_known[c - 1][k] && band_known[c + 1][k]
            && !band_interpolated[c - 1][k] && !band_interpolated[c + 1][k]) begin
          band_f0[c][k]  = $sqrt(band_f0[c - 1][k] * band_f0[c + 1][k]);
          band_f63[c][k] = $sqrt(band_f63[c - 1][k] * band_f63[c + 1][k]);
          band_known[c][k] = 1;
          band_interpolated[c][k] = 1;
        end

    kvco_points = count("kvco_count");
    if (kvco_points < 2 || kvco_points > TABLE_SIZE)
      $fatal(1, "anktune_model: kvco_count %0d", kvco_points);
    for (int i = 0; i < kvco_points; i++) begin
      kvco_v[i]     = param($sformatf("kvco_%0d_v", i));
      kvco_share[i] = param($sformatf("kvco_%0d_share", i));
      if (i > 0 && kvco_v[i] <= kvco_v[i - 1])
        $fatal(1, "anktune_model: kvco points must rise in vprop");
    end
    for (int i = 0; i < kvco_points - 1; i++)
      kvco_slope[i] = (kvco_share[i + 1] - kvco_share[i]) / (kvco_v[i + 1] - kvco_v[i]);

    drift_rows = count("drift_count");
    if (drift_rows > DRIFT_SIZE)
      $fatal(1, "anktune_model: drift_count %0d", drift_rows);
    for (int i = 0; i < drift_rows; i++) begin
      drift_coarse[i] = count($sformatf("drift_%0d_coarse", i));
      drift_fine[i]   = count($sformatf("drift_%0d_fine", i));
      drift_integ[i]  = count($sformatf("drift_%0d_integ", i));
      drift_temp[i]   = param($sformatf("drift_%0d_temp_c", i));
      drift_ratio[i]  = param($sformatf("drift_%0d_ratio", i));
    end
    group_drift_rows();

  endtask

  // RING FREQUENCY
  // f = f_band(coarse, fine, units) drift(T) (1 + scale g(vprop)), with g the static tuning curve as a
  // share of the frequency at vcm and scale the gain through the divider over the static gain.

  function automatic real tuning_share(input real v, output real slope);
    int i;
    i = 0;
    while (i < kvco_points - 2 && v > kvco_v[i + 1])
      i++;
    slope = kvco_slope[i];
    return kvco_share[i] + slope * (v - kvco_v[i]);
  endfunction

  // ratio at the rows of exactly one band and integral count, linear in temperature between them
  function automatic real drift_of_band(input int c, input int k, input int u, input real t);
    real low_t, high_t, low_r, high_r;
    bit low_found, high_found;
    low_found = 0;
    high_found = 0;
    low_t = -1.0e9;
    high_t = 1.0e9;
    low_r = 1.0;
    high_r = 1.0;
    for (int j = band_first[c][k]; j < band_first[c][k] + band_rows[c][k]; j++) begin
      int i;
      i = band_row[j];
      if (drift_integ[i] == u) begin
        if (drift_temp[i] <= t && drift_temp[i] > low_t) begin
          low_t = drift_temp[i];
          low_r = drift_ratio[i];
          low_found = 1;
        end
        if (drift_temp[i] >= t && drift_temp[i] < high_t) begin
          high_t = drift_temp[i];
          high_r = drift_ratio[i];
          high_found = 1;
        end
      end
    end
    if (!low_found || !high_found)
      $fatal(1, "anktune_model: %g C lies outside the drift rows of band %0d/%0d at %0d units", t, c, k, u);
    if (high_t == low_t)
      return low_r;
    return low_r + (high_r - low_r) * (t - low_t) / (high_t - low_t);
  endfunction

  // The integral unit drifts apart from the band, so a band with rows at several integral counts
  // takes a ratio linear in the count between them. With one count only, that row holds.
  function automatic real drift_in_band(input int c, input int k, input real units, input real t);
    int below, above;
    real low;
    below = -1;
    above = 1 << 30;
    for (int j = band_first[c][k]; j < band_first[c][k] + band_rows[c][k]; j++) begin
      int u;
      u = drift_integ[band_row[j]];
      if (real'(u) <= units && u > below)
        below = u;
      if (real'(u) >= units && u < above)
        above = u;
    end
    low = drift_of_band(c, k, below < 0 ? above : below, t);
    if (below < 0 || above == 1 << 30 || above == below)
      return low;
    return low + (drift_of_band(c, k, above, t) - low) * (units - real'(below)) / real'(above - below);
  endfunction

  // Bands between two with drift rows take a ratio linear in the fine code, so that a band step
  // does not jump from one row's drift to another's. Beyond the last row the line through the two
  // nearest bands with rows holds, because the drift grows steadily with the fine code. The bands
  // (low, high) and the share of high are found here once for every band, with low = -1 where
  // the coarse code has no row and high = -1 where one band's rows hold alone.
  task automatic drift_bands(input int c, input int k, output int found_low, output int found_high,
                             output real found_share);
    int below, above, low, high;
    found_low = -1;
    found_high = -1;
    found_share = 0.0;
    below = -1;
    above = FINE_CODES;
    for (int i = 0; i < drift_rows; i++)
      if (drift_coarse[i] == c) begin
        if (drift_fine[i] <= k && drift_fine[i] > below)
          below = drift_fine[i];
        if (drift_fine[i] >= k && drift_fine[i] < above)
          above = drift_fine[i];
      end
    if (below < 0 && above == FINE_CODES)
      return;
    if (above == below) begin
      found_low = k;
      return;
    end
    low = below;
    high = above;
    if (below < 0) begin
      low = above;
      high = FINE_CODES;
      for (int i = 0; i < drift_rows; i++)
        if (drift_coarse[i] == c && drift_fine[i] > low && drift_fine[i] < high)
          high = drift_fine[i];
    end else if (above == FINE_CODES) begin
      high = below;
      low = -1;
      for (int i = 0; i < drift_rows; i++)
        if (drift_coarse[i] == c && drift_fine[i] < high && drift_fine[i] > low)
          low = drift_fine[i];
    end
    // one band with rows only
    if (low < 0 || high == FINE_CODES) begin
      found_low = below < 0 ? above : below;
      return;
    end
    found_low = low;
    found_high = high;
    found_share = real'(k - low) / real'(high - low);
  endtask

  task automatic group_drift_rows();
    int next;
    next = 0;
    /*verilator unroll_disable*/
    for (int c = 0; c < COARSE_CODES; c++)
      for (int k = 0; k < FINE_CODES; k++) begin
        band_first[c][k] = next;
        for (int i = 0; i < drift_rows; i++)
          if (drift_coarse[i] == c && drift_fine[i] == k) begin
            band_row[next] = i;
            next++;
          end
        band_rows[c][k] = next - band_first[c][k];
        drift_bands(c, k, drift_low[c][k], drift_high[c][k], drift_share[c][k]);
      end
  endtask

  // no row at all gives -1, and the caller treats the band as unknown
  function automatic real drift(input int c, input int k, input real units, input real t);
    real share, low;
    if (t == corner_temp)
      return 1.0;
    if (drift_low[c][k] < 0)
      return -1.0;
    low = drift_in_band(c, drift_low[c][k], units, t);
    if (drift_high[c][k] < 0)
      return low;
    share = drift_share[c][k];
    return (1.0 - share) * low + share * drift_in_band(c, drift_high[c][k], units, t);
  endfunction

  // INTEGRAL BANK
  // The logic takes the fine code and the accumulator onto its dither clock, the ring over 4, on the
  // third dither edge after each falling edge of ref_clk, and dithers the fraction F onto one unit
  // there. The model runs no dither clock. From each load to the next, D dither periods later, it
  // applies the integer part plus the unit for the share of those periods that the logic's 12-bit
  // sigma-delta turns it on: floor((r + D F) / 4096) of D, with the residue r carried from load to
  // load. The ring's phase is then exact at every load; the pattern within the D periods, which
  // moves the phase by at most one unit for one dither period (0.66 ps at 6 GHz with a 5.9 MHz unit),
  // is left out, and the budget's sigma_delta line carries it. While the dividers are held the
  // dither clock stops and the logic's banks keep their codes until the third dither edge after the
  // release; the model applies new codes at once there, which moves only the open ring's phase
  // before the first divided edge.
  localparam int FRACTION = 4096;

  int  bank_fine;           // codes the ring has
  real bank_units;
  int  residue;
  real dither_phase;        // ring cycles since the last dither edge, 0 to 4
  real t_load;
  int  load_fine, load_code, load_periods;

  task automatic apply_codes(input int new_fine, input int code, input int periods);
    int total;
    total = residue + periods * (code % FRACTION);
    residue = total % FRACTION;
    bank_fine = new_fine;
    bank_units = real'(code / FRACTION) + real'(total / FRACTION) / real'(periods);
  endtask

  // The third dither edge from now, and the dither edges until the next falling edge of ref_clk
  task automatic schedule_load(input real f);
    real share;
    share = dither_phase / 4.0;
    if (t_load != NEVER)
      apply_codes(load_fine, load_code, load_periods);
    load_fine = int'(fine);
    load_code = int'(accumulator);
    load_periods = int'($floor(share + f * period / 4.0));
    if (load_periods < 1)
      load_periods = 1;
    t_load = now + (12.0 - dither_phase) / f;
  endtask

  // frequency of the codes and temperature at vcm, refreshed whenever either moves; a band outside
  // the table, or without drift rows away from the corner temperature, is allowed only while the
  // dividers are held, where no edge depends on it
  real base;
  bit  band_missing;
  bit  base_stale;          // codes or temperature moved since base was found

  task automatic update_base();
    int c, k;
    real units, ratio;
    base_stale = 0;
    units = bank_units;
    if (fitted) begin
      base = fit_f0 - fit_unit * (units - fit_units);
      return;
    end
    c = int'(coarse);
    k = bank_fine;
    ratio = band_known[c][k] ? drift(c, k, units, temperature) : -1.0;
    band_missing = ratio < 0.0;
    if (band_missing) begin
      base = 0.0;
      return;
    end
    base = band_frequency(c, k, units) * ratio;
  endtask

  // frequency at vprop = v, and its slope in Hz/V
  function automatic real ring_frequency(input real v, output real slope);
    real share, share_slope;
    if (fitted) begin
      slope = fit_kvco;
      return base + fit_kvco * (v - vcm);
    end
    share = tuning_share(v, share_slope);
    slope = base * kvco_scale * share_slope;
    return base * (1.0 + kvco_scale * share);
  endfunction

  // NOISE
  // xorshift64* and Box-Muller, so that a seed gives the same run on every simulator
  function automatic real uniform();
    seed_state ^= seed_state >> 12;
    seed_state ^= seed_state << 25;
    seed_state ^= seed_state >> 27;
    return (real'((seed_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // STATE
  real now;                 // s
  real vprop;               // V
  real cycles;              // ring cycles since the last fdiv threshold at N
  real current;             // A into vprop, held between events
  real pump_scale;
  real pump_on_time;
  bit  up, dn;
  bit  high_phase;          // fdiv threshold passed at N, waiting for the falling share
  int  ratio_n;

  real t_ref_rise, t_ref_fall, t_input, t_pfd_ref, t_bbpd, t_reset, t_out_rise, t_out_fall;

  // BENCH HOOKS
  // A bench sets these by name. With the reference stopped its rising edges are dropped on their
  // grid, so ref_clk stays low and the PFD and BBPD see nothing. A stopped divider reaches no new
  // threshold and fdiv stays low after its present period. With dither_edges set the model drives
  // dither_clk, the ring over 4, which stops low while the dividers are held.
  bit   reference_stopped, divider_stopped, dither_edges;
  logic dither_clk = 1'b0;
  real  t_dither;
  longint clock_fs, woke_fs;        // time of the present event and of the last wait, in fs
  logic   woke_ref, woke_fdiv, woke_bb;
  real t_last_ref, t_last_fdiv, ref_origin;
  longint ref_count;
  bit  ref_lead_given, rephased;
  real ref_lead;

  // Measured per fdiv edge: the time from the nearer reference edge, positive when fdiv is late
  real    phase_error;
  longint error_count;
  real    frequency_now, frequency_slope, frequency_base;
  bit     frequency_held;       // frequency_now holds for vprop at base frequency_base

  // closed-form vprop: v(t) = v_end + (v0 - v_end) exp(-t/tau), held at a rail once it reaches it
  function automatic real rail_time(input real v0, input real v_end);
    if (v_end > vdd)
      return v0 >= vdd ? 0.0 : tau * $ln((v_end - v0) / (v_end - vdd));
    if (v_end < 0.0)
      return v0 <= 0.0 ? 0.0 : tau * $ln((v0 - v_end) / (0.0 - v_end));
    return NEVER;
  endfunction

  // The closed form from the present state to the next event: the ring's frequency and slope at
  // vprop, the level that vprop heads for and the time it takes to reach a rail. They are held here
  // for every solve and step until vprop, the current or the band moves.
  real free_f, free_slope, free_v_end, free_t_rail;

  task automatic hold_closed_form();
    free_v_end = vcm + current * r_ohm;
    if (frequency_held && base == frequency_base) begin
      free_f = frequency_now;
      free_slope = frequency_slope;
    end else
      free_f = ring_frequency(vprop, free_slope);
    free_t_rail = rail_time(vprop, free_v_end);
  endtask

  // ring cycles gained over dt from the present state with the present inputs, and exp(-dt/tau)
  // where dt ends before the rail
  function automatic real cycles_over(input real dt, output real decay);
    real free_time, gained, slope;
    free_time = dt < free_t_rail ? dt : free_t_rail;
    decay = $exp(-free_time / tau);
    gained = free_f * free_time + free_slope * (free_v_end - vprop) * (free_time - tau * (1.0 - decay));
    if (dt > free_t_rail)
      gained += ring_frequency(free_v_end > vdd ? vdd : 0.0, slope) * (dt - free_t_rail);
    return gained;
  endfunction

  task automatic advance(input real dt);
    real gained, decay;
    if (dt <= 0.0)
      return;
    gained = cycles_over(dt, decay);
    cycles += gained;
    if (ratio_n > 0) begin
      dither_phase += gained;
      dither_phase -= 4.0 * $floor(dither_phase / 4.0);
    end
    if (dt >= free_t_rail)
      vprop = free_v_end > vdd ? vdd : 0.0;
    else
      vprop = free_v_end + (vprop - free_v_end) * decay;
  endtask

  // time from now until the ring has gained 'needed' cycles, by Newton's method on the closed form
  function automatic real time_to(input real needed);
    real t, step, gained, decay;
    if (needed <= 0.0)
      return 0.0;
    if (free_f <= 0.0)
      $fatal(1, "anktune_model: ring frequency %g Hz at %g s", free_f, now);
    t = needed / free_f;
    /*verilator unroll_disable*/
    for (int i = 0; i < 50; i++) begin
      gained = cycles_over(t, decay);
      if (t >= free_t_rail)
        decay = $exp(-t / tau);
      step = (gained - needed) / (free_f + free_slope * (free_v_end - vprop) * (1.0 - decay));
      if (t - step <= 0.0)
        t = t / 2;
      else
        t -= step;
      if (step < 1.0e-19 && step > -1.0e-19)
        return t;
    end
    $fatal(1, "anktune_model: the next divider edge did not converge at %g s", now);
  endfunction

  // A divider threshold that cannot be reached before the next other event needs no solve. Up to
  // the rail the ring runs at the frequency of the closed form, linear in vprop, and at the rail at
  // that of the rail, so it gains no more than the fastest of these a second. The margin of a part
  // in 1e9 and 1 fs lies far above the rounding of the solve.
  function automatic bit crossing_after(input real needed, input real t_other);
    real fastest, f, slope, v_limit;
    if (needed <= 0.0 || free_f <= 0.0)
      return 0;
    v_limit = free_v_end > vdd ? vdd : free_v_end < 0.0 ? 0.0 : free_v_end;
    fastest = free_f;
    f = free_f + free_slope * (v_limit - vprop);
    if (f > fastest)
      fastest = f;
    if (v_limit != free_v_end) begin
      f = ring_frequency(v_limit, slope);
      if (f > fastest)
        fastest = f;
    end
    return now + needed / fastest * (1.0 - 1.0e-9) > t_other + 1.0e-15;
  endfunction

  // Events that may move an output: the reference edges, the inputs (which clear fdiv while the
  // dividers are held), the BBPD and the divider output, and a divider threshold whose output
  // follows at the same instant where the divider's delay is below the resolution of the time.
  function automatic bit moves_output(input real t, input real t_cross);
    return t == t_ref_rise || t == t_ref_fall || t == t_input || t == t_bbpd || t == t_out_rise
           || t == t_out_fall || t == t_dither || (t == t_cross && t + div_delay == t);
  endfunction

  // pump_en low also grounds the DAC's reference, which feeds the calibration source
  function automatic real pump_current();
    real unit;
    if (!pump_en)
      return 0.0;
    unit = icp_table[icp];
    return pump_scale * ((up ? unit * (1.0 + mismatch / 2) : 0.0) - (dn ? unit * (1.0 - mismatch / 2) : 0.0)
                         + (pump_cal ? cal_current : 0.0));
  endfunction

  // 1 - exp(-x) rounds to exactly 1 beyond x = 38, so the exponential is skipped past 40
  task automatic refresh_current();
    real x;
    if (pump_on_time < 0.0)
      pump_scale = 0.0;
    else begin
      x = (now - pump_on_time) / restart_tau;
      pump_scale = x > 40.0 ? 1.0 : 1.0 - $exp(-x);
    end
    current = pump_current();
  endtask

  task automatic read_inputs();
    bit was_held;
    int n;
    real slope;
    n = 2 * (10 + int'(ratio));
    was_held = (ratio_n < 0);
    if (div_rst || was_held) begin
      t_load = NEVER;
      dither_phase = 0.0;
      dither_clk = 1'b0;
      bank_fine = int'(fine);
      bank_units = real'(accumulator) / real'(FRACTION);
    end
    update_base();
    if (div_rst) begin
      // dividers held: fdiv low, next rise a full low phase after release
      cycles = duty * n;
      t_out_rise = NEVER;
      t_out_fall = NEVER;
      t_last_fdiv = -NEVER;
      high_phase = 0;
      fdiv = 1'b0;
      ratio_n = -1;
    end else if (was_held) begin
      ratio_n = n;
      cycles = duty * n;
      high_phase = 0;
      if (ref_lead_given && !rephased) begin
        // place the reference so that its next edge leads the first fdiv edge by ref_lead
        real first;
        hold_closed_form();
        first = now + time_to(ratio_n - cycles) + div_delay - ref_lead;
        if (first <= now)
          $fatal(1, "anktune_model: the reference cannot lead the first fdiv edge by %g s", ref_lead);
        t_ref_rise = first;
        t_ref_fall = NEVER;
        ref_origin = first;
        ref_count = 0;
        rephased = 1;
        schedule_early_detectors();
      end
    end else if (n != ratio_n)
      $fatal(1, "anktune_model: ratio changed while the dividers run");
    else
      schedule_load(ring_frequency(vprop, slope));
    if (pfd_rst) begin
      up = 1'b0;
      dn = 1'b0;
      t_reset = NEVER;
    end
    if (pump_en && pump_on_time < 0.0)
      pump_on_time = now;
    if (!pump_en)
      pump_on_time = -1.0;
    refresh_current();
  endtask

  function automatic real next_reference(input longint k);
    real jitter;
    jitter = noise_en ? sigma_reference * gauss() : 0.0;
    return ref_origin + real'(k) * period + jitter;
  endfunction

  // A detector whose offset is negative acts before its reference edge, so its event is placed when
  // that edge is drawn; one with a positive offset is placed at the edge itself.
  function automatic real sample_time(input real edge_time);
    real found;
    found = edge_time + bbpd_offset + (noise_en ? sigma_bbpd * gauss() : 0.0);
    return found < now ? now : found;
  endfunction

  task automatic schedule_early_detectors();
    if (pfd_offset < 0.0)
      t_pfd_ref = t_ref_rise + pfd_offset < now ? now : t_ref_rise + pfd_offset;
    if (bbpd_offset < 0.0)
      t_bbpd = sample_time(t_ref_rise);
  endtask

  // EVENTS
  initial begin
    real t_next, expected, wait_ps;
    longint unsigned seed;

    read_params();
    load_tables();
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    seed_state = seed * 64'h9E3779B97F4A7C15 + 64'd1;
    ref_lead_given = $value$plusargs("ref_lead=%f", ref_lead);
    rephased = 0;

    now = 0.0;
    vprop = vcm;
    cycles = 0.0;
    up = 0;
    dn = 0;
    pump_on_time = -1.0;
    ratio_n = -1;
    high_phase = 0;
    ref_clk = 0;
    fdiv = 0;
    bb_late = 0;
    clock_fs = 0;
    woke_fs = 0;
    woke_ref = 0;
    woke_fdiv = 0;
    woke_bb = 0;
    phase_error = 0.0;
    error_count = 0;
    frequency_held = 0;
    base_stale = 0;
    ref_origin = period / 4;
    ref_count = 0;
    t_ref_rise = ref_origin;
    t_ref_fall = NEVER;
    // inputs are first read after the first falling edge, where the logic's reset has acted
    t_input = NEVER;
    t_pfd_ref = NEVER;
    t_bbpd = NEVER;
    t_load = NEVER;
    bank_fine = 8;
    bank_units = 32.0;
    residue = 0;
    dither_phase = 0.0;
    schedule_early_detectors();
    t_reset = NEVER;
    t_out_rise = NEVER;
    t_out_fall = NEVER;
    t_last_ref = -NEVER;
    t_last_fdiv = -NEVER;

    forever begin
      real t_cross, needed;

      hold_closed_form();
      t_next = t_ref_rise;
      if (t_ref_fall < t_next) t_next = t_ref_fall;
      if (t_input < t_next) t_next = t_input;
      if (t_load < t_next) t_next = t_load;
      if (t_pfd_ref < t_next) t_next = t_pfd_ref;
      if (t_bbpd < t_next) t_next = t_bbpd;
      if (t_reset < t_next) t_next = t_reset;
      if (t_out_rise < t_next) t_next = t_out_rise;
      if (t_out_fall < t_next) t_next = t_out_fall;

      // next threshold of the divider: N cycles for a rising edge, then its high share for a falling one
      t_cross = NEVER;
      if (ratio_n > 0 && band_missing)
        $fatal(1, "anktune_model: band %0d/%0d is not in the table, or has no drift row at %g C", coarse, fine,
               temperature);
      if (ratio_n > 0 && (high_phase || !divider_stopped)) begin
        needed = (high_phase ? duty * ratio_n : real'(ratio_n)) - cycles;
        if (!crossing_after(needed, t_next))
          t_cross = now + time_to(needed);
      end
      if (t_cross < t_next) t_next = t_cross;

      // dither edges: rising where dither_phase wraps at 4, falling at 2
      t_dither = NEVER;
      if (dither_edges && ratio_n > 0) begin
        needed = (dither_clk ? 2.0 : 4.0) - dither_phase;
        if (!crossing_after(needed, t_next))
          t_dither = now + time_to(needed);
      end
      if (t_dither < t_next) t_next = t_dither;

      // The checks of every event are plain conditions, which skip the simulator's per-assertion
      // enable lookup and give the same message.
      if (!(t_next >= now))
        $fatal(1, "anktune_model: time would go back from %g to %g s", now, t_next);
      // Every event keeps the chain of waits that the simulator rounds to whole fs, so that an
      // event that runs ahead leaves the next edge on the same fs.
      wait_ps = t_next * 1.0e12 - real'(clock_fs) / 1000.0;
      // a wait under the time precision is taken as none
      if (wait_ps > 0.001)
        clock_fs += longint'(1000.0 * wait_ps);
      if (clock_fs != woke_fs && (!RUN_AHEAD || ref_clk != woke_ref || fdiv != woke_fdiv || bb_late != woke_bb
                                  || moves_output(t_next, t_cross))) begin
        #(real'(clock_fs - woke_fs) / 1000.0);
        woke_fs = clock_fs;
        woke_ref = ref_clk;
        woke_fdiv = fdiv;
        woke_bb = bb_late;
      end
      advance(t_next - now);
      now = t_next;

      if (!(vprop >= 0.0 && vprop <= vdd))
        $fatal(1, "anktune_model: vprop %g V outside the rails", vprop);
      frequency_now = ring_frequency(vprop, frequency_slope);
      frequency_base = base;
      frequency_held = 1;
      if (!(ratio_n < 0 || frequency_now > 0.0))
        $fatal(1, "anktune_model: ring frequency %g Hz at %g s", frequency_now, now);

      // divider thresholds: the output follows after the divider's delay
      if (t_cross == t_next) begin
        if (!high_phase) begin
          cycles -= ratio_n;
          t_out_rise = now + div_delay;
        end else
          t_out_fall = now + div_delay;
        high_phase = !high_phase;
      end

      if (t_dither == t_next) begin
        dither_clk = !dither_clk;
        dither_phase = dither_clk ? 0.0 : 2.0;
      end

      // reference
      if (t_ref_rise == t_next && reference_stopped) begin
        ref_count++;
        t_ref_rise = next_reference(ref_count);
      end else if (t_ref_rise == t_next) begin
        ref_clk = 1'b1;
        base_stale = 1;
        t_last_ref = now;
        if (pfd_offset >= 0.0)
          t_pfd_ref = now + pfd_offset;
        if (bbpd_offset >= 0.0)
          t_bbpd = sample_time(now);
        t_ref_fall = ref_origin + (real'(ref_count) + 0.5) * period;
        ref_count++;
        t_ref_rise = next_reference(ref_count);
        schedule_early_detectors();
        // white frequency noise of the ring and pump walks its edges by this much a cycle
        if (noise_en)
          cycles -= frequency_now * sigma_ring * gauss();
      end
      if (t_ref_fall == t_next) begin
        ref_clk = 1'b0;
        t_ref_fall = NEVER;
        t_input = now + INPUT_SETTLE;
      end
      if (t_input == t_next) begin
        read_inputs();
        t_input = NEVER;
      end
      if (t_load == t_next) begin
        apply_codes(load_fine, load_code, load_periods);
        t_load = NEVER;
        base_stale = 1;
      end

      // BBPD: the fdiv level at the sampling instant
      if (t_bbpd == t_next) begin
        if (!reference_stopped)
          bb_late = !fdiv;
        t_bbpd = NEVER;
      end

      // divider output and the phase error of its rising edge
      if (t_out_fall == t_next) begin
        fdiv = 1'b0;
        t_out_fall = NEVER;
      end
      if (t_out_rise == t_next) begin
        fdiv = 1'b1;
        t_out_rise = NEVER;
        if (t_last_fdiv > 0.0) begin
          expected = real'(ratio_n) / frequency_now;
          if (!((now - t_last_fdiv) > 0.7 * expected && (now - t_last_fdiv) < 1.3 * expected))
            $fatal(1, "anktune_model: fdiv period %g s against N ring cycles %g s at %g s",
                   now - t_last_fdiv, expected, now);
        end
        t_last_fdiv = now;
        phase_error = (t_ref_rise - now < now - t_last_ref) ? now - t_ref_rise : now - t_last_ref;
        error_count++;
        if (!pfd_rst) begin
          dn = 1'b1;
          if (up && t_reset == NEVER)
            t_reset = now + reset_pulse;
        end
      end

      // PFD
      if (t_pfd_ref == t_next) begin
        t_pfd_ref = NEVER;
        if (!pfd_rst && !reference_stopped) begin
          up = 1'b1;
          if (dn && t_reset == NEVER)
            t_reset = now + reset_pulse;
        end
      end
      if (t_reset == t_next) begin
        up = 1'b0;
        dn = 1'b0;
        t_reset = NEVER;
      end

      if (base_stale)
        update_base();
      refresh_current();
    end
  end

endmodule
