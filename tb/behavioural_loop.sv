`timescale 1ps/1ps

// Behavioural stand-in for the ring, dividers, PFD, pump and BBPD in the unit bench of anktune_ctrl.
module behavioural_loop (
  input  logic [2:0]  coarse,
  input  logic [3:0]  fine,
  input  logic [63:0] integ,
  input  logic [3:0]  icp,
  input  logic        pump_en,
  input  logic        pump_cal,
  input  logic [1:0]  ratio,
  input  logic        div_rst,
  input  logic        pfd_rst,
  output logic        ref_clk,
  output logic        fdiv,
  output logic        dither_clk,
  output logic        bb_late
);

  localparam real PERIOD = 4000.0;  // ps

  // RING AND PUMP
  // The frequency falls linearly with the units switched on, a fine code being step_units units.
  real band_base   = 4.73e9;    // Hz at coarse 0 with every varactor off
  real coarse_gain = 1.17;      // frequency ratio a coarse code
  real unit        = 0.0009;    // share of the band frequency a unit
  real step_units  = 24.8;
  real kvco        = 450e6;     // Hz/V
  real resistance  = 34e3;
  real icp_step    = 5.7e-6;    // A a trim code, Icp = (6 + code) steps
  real ical        = 0.623e-6;
  real drift       = 0.0;       // share of the frequency lost to temperature
  bit  stuck       = 1'b0;      // divider never leaves reset

  real vprop = 0.0;             // V above vcm
  real phase_error = 0.0;       // ps, fdiv edge after the reference edge
  real reference_edge = 0.0;

  function automatic real frequency();
    real codes, proportional;
    codes = fine * step_units + $countones(integ);
    proportional = vprop + ((pump_en && pump_cal) ? ical * resistance : 0.0);
    return band_base * coarse_gain ** coarse * (1.0 - unit * codes) * (1.0 - drift) + kvco * proportional;
  endfunction

  // REFERENCE
  initial begin
    ref_clk = 1'b0;
    forever begin
      #(PERIOD / 2);
      ref_clk = 1'b1;
      reference_edge = $realtime;
      #(PERIOD / 2);
      ref_clk = 1'b0;
    end
  end

  // DIVIDERS AND PROPORTIONAL PATH
  // The pump's charge over a cycle is averaged into vprop at each divided edge.
  real period;

  initial begin
    fdiv = 1'b0;
    forever begin
      if (div_rst !== 1'b0 || stuck) begin
        fdiv = 1'b0;
        vprop = 0.0;
        wait (div_rst === 1'b0 && !stuck);
        #100;
      end
      fdiv = 1'b1;
      phase_error = $realtime - reference_edge;
      if (phase_error > PERIOD / 2)
        phase_error = phase_error - PERIOD;
      if (pump_en && !pfd_rst)
        vprop = resistance * (6 + icp) * icp_step * phase_error / PERIOD;
      else
        vprop = 0.0;
      // A slow floor keeps an unknown or negative frequency from stopping time
      period = 2.0 * (10 + ratio) / frequency() * 1e12;
      if (!(period > 10.0 && period < 1e6))
        period = 1e6;
      #(period / 2) fdiv = 1'b0;
      #(period / 2);
    end
  end

  // DITHER CLOCK
  // The ring over 4, held with the dividers
  real dither_half;

  initial begin
    dither_clk = 1'b0;
    forever begin
      if (div_rst !== 1'b0 || stuck)
        wait (div_rst === 1'b0 && !stuck);
      dither_half = 2.0 / frequency() * 1e12;
      if (!(dither_half > 5.0 && dither_half < 1e6))
        dither_half = 1e6;
      #(dither_half) dither_clk = !dither_clk;
    end
  end

  // BANG-BANG DETECTOR
  // The fdiv level at the reference edge, valid 100 ps later
  logic sampled;

  initial bb_late = 1'b0;
  always @(posedge ref_clk) begin
    sampled = fdiv;
    #100 bb_late = !sampled;
  end

endmodule
