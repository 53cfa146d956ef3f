// Real-number model of the Snirot modulator: two delaying integrators, the nine-level quantizer
// and the unit-capacitor DAC, with the DWA RTL in the loop. One clock edge is one sample. The
// latches decide on x2 as it stands before the edge, sel follows from the decisions and the
// pointer, and at the edge both integrators take their charge and the pointer moves.
// Voltages are differential and in volts, capacitances in farads.

`timescale 1ns / 1ps

// Small-signal DC gain of an OTA against its differential output, linear between the points of
// the curve and held at its ends.
module ota_gain #(
  parameter int POINTS = 64
) (
  input  real vout_curve [POINTS],
  input  real gain_curve [POINTS],
  input  int  points,
  input  real vout,
  output real gain
);

  always_comb begin
    gain = gain_curve[0];
    if (vout >= vout_curve[points - 1])
      gain = gain_curve[points - 1];
    else
      for (int i = 1; i < POINTS; i++)
        if (i < points && vout >= vout_curve[i - 1] && vout < vout_curve[i])
          gain = gain_curve[i - 1] + (gain_curve[i] - gain_curve[i - 1])
                 * (vout - vout_curve[i - 1]) / (vout_curve[i] - vout_curve[i - 1]);
  end

endmodule


// Gaussian samples of the given RMS, one a clock, from a seeded xorshift64 generator and the
// Box-Muller transform, so a seed always gives the same sequence. The RMS is an estimate from
// .noise of the blocks, because ngspice has no periodic noise analysis and its devices are
// silent in transient.
module white_noise #(
  parameter longint unsigned STREAM = 64'd1
) (
  input  logic            clk,
  input  logic            rst_n,
  input  longint unsigned seed,
  input  real             rms,
  output real             sample
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real ULP = 1.1102230246251565e-16;  // 2^-53

  longint unsigned state;

  function automatic longint unsigned scramble(longint unsigned value);
    longint unsigned mixed = value + 64'h9e3779b97f4a7c15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic longint unsigned advance(longint unsigned value);
    longint unsigned next = value;
    next = next ^ (next << 13);
    next = next ^ (next >> 7);
    next = next ^ (next << 17);
    return next;
  endfunction

  function automatic real uniform(longint unsigned value);
    return (real'(value >> 11) + 0.5) * ULP;
  endfunction

  longint unsigned first, second;
  assign first = advance(state);
  assign second = advance(first);
  assign sample = rms * $sqrt(-2.0 * $ln(uniform(first))) * $cos(TWO_PI * uniform(second));

  // a zero state would stay zero, so the scrambled seed is forced odd
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= scramble(seed ^ (STREAM << 32)) | 64'd1;
    else
      state <= second;

endmodule


// In-band flicker noise as a 1/f sequence: the sum of first-order low-pass sequences with poles
// an octave apart, from 2^-17 to 2^-5 of the sample rate (78 Hz to 320 kHz at 10.24 MHz), each on
// its own white stream. The sections have equal variance, sized so that the power between the
// band edges (given as fractions of the sample rate) is rms^2.
module flicker_noise #(
  parameter longint unsigned STREAM = 64'd16,
  parameter int  FIRST_OCTAVE = 5,
  parameter int  SECTIONS = 13,
  parameter real BAND_LOW = 1.0 / 16384.0,
  parameter real BAND_HIGH = 1.0 / 128.0
) (
  input  logic            clk,
  input  logic            rst_n,
  input  longint unsigned seed,
  input  real             rms,
  output real             sample
);

  localparam real PI = 3.141592653589793;

  real white [SECTIONS];
  real state [SECTIONS];
  real section_rms;
  logic started;

  for (genvar k = 0; k < SECTIONS; k++) begin : section
    white_noise #(.STREAM(STREAM + 64'(k))) source (
      .clk, .rst_n, .seed, .rms(1.0), .sample(white[k])
    );
  end

  function automatic real pole(int k);
    return $exp(-2.0 * PI / real'(64'd1 << (FIRST_OCTAVE + k)));
  endfunction

  // Share of the sections' variance between the band edges, from the integral of their spectra.
  function automatic real band_share();
    real ratio, share;
    share = 0.0;
    for (int k = 0; k < SECTIONS; k++) begin
      ratio = (1.0 + pole(k)) / (1.0 - pole(k));
      share = share + 2.0 / PI * ($atan(ratio * $tan(PI * BAND_HIGH)) - $atan(ratio * $tan(PI * BAND_LOW)));
    end
    return share;
  endfunction

  assign section_rms = rms / $sqrt(band_share());

  always_comb begin
    sample = 0.0;
    for (int k = 0; k < SECTIONS; k++) sample = sample + state[k];
  end

  // The first clock after reset draws each section from its stationary spread, because the
  // slowest pole would otherwise take some 10^5 clocks to settle.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0;
      for (int k = 0; k < SECTIONS; k++) state[k] <= 0.0;
    end else begin
      started <= 1'b1;
      for (int k = 0; k < SECTIONS; k++)
        state[k] <= started ? pole(k) * state[k] + section_rms * $sqrt(1.0 - pole(k) * pole(k)) * white[k]
                            : section_rms * white[k];
    end

endmodule


// Integrator 1. Each of the eight units of a side samples its own input in phi1 and takes vrefp
// or vrefn in phi2, as sel asks, so its charge into Cint1 is C (vin - vref) on its own
// capacitance. The OTA's finite gain leaves x1/A on the summing node, which costs charge on
// Cint1 and on the units, and incomplete settling passes only part of each step. The noise,
// white and in-band flicker, is referred to the input u.
module snirot_int1 #(
  parameter int POINTS = 64
) (
  input  logic            clk,
  input  logic            rst_n,
  input  real             u,
  input  logic [7:0]      sel,
  input  real             unit_p [8],
  input  real             unit_n [8],
  input  real             cint,
  input  real             vrefp,
  input  real             vrefn,
  input  real             vcm,
  input  real             vout_curve [POINTS],
  input  real             gain_curve [POINTS],
  input  int              points,
  input  real             settle_error,
  input  real             noise_rms,
  input  real             flicker_rms,
  input  longint unsigned seed,
  output real             x1
);

  real white, flicker, noise, vinp, vinn, charge, units, step, target, gain_now, gain_next, settled, x1_next;

  white_noise #(.STREAM(64'd1)) input_noise (
    .clk, .rst_n, .seed, .rms(noise_rms), .sample(white)
  );

  flicker_noise #(.STREAM(64'd16)) input_flicker (
    .clk, .rst_n, .seed, .rms(flicker_rms), .sample(flicker)
  );

  assign noise = white + flicker;

  ota_gain #(.POINTS(POINTS)) gain_at_now (
    .vout_curve, .gain_curve, .points, .vout(x1), .gain(gain_now)
  );

  ota_gain #(.POINTS(POINTS)) gain_at_next (
    .vout_curve, .gain_curve, .points, .vout(target), .gain(gain_next)
  );

  // charge of the sixteen units
  always_comb begin
    vinp = vcm + (u + noise) / 2.0;
    vinn = vcm - (u + noise) / 2.0;
    charge = 0.0;
    units = 0.0;
    for (int i = 0; i < 8; i++) begin
      charge = charge + unit_p[i] * (vinp - (sel[i] ? vrefp : vrefn))
                      - unit_n[i] * (vinn - (sel[i] ? vrefn : vrefp));
      units = units + (unit_p[i] + unit_n[i]) / 2.0;
    end
    step = charge / cint;
    target = x1 + step;
  end

  // finite gain, then settling
  always_comb begin
    settled = (x1 * (1.0 + 1.0 / gain_now) + step) / (1.0 + (1.0 + units / cint) / gain_next);
    x1_next = x1 + (1.0 - settle_error) * (settled - x1);

    // The output stays within the measured curve, which stands in for the OTA's swing in overload.
    if (x1_next > vout_curve[points - 1]) x1_next = vout_curve[points - 1];
    if (x1_next < vout_curve[0]) x1_next = vout_curve[0];
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      x1 <= 0.0;
    else
      x1 <= x1_next;

endmodule


// Integrator 2: Cx2 samples x1 in phi1, and in phi2 Cx2 and Cd2 (eight equal units, driven by
// the same sel) give x2 += (cx x1 - cd v) / cint. Its own DAC mismatch is shaped by integrator 1
// and is not modelled, nor is its settling. The noise is referred to x1.
module snirot_int2 #(
  parameter int POINTS = 64
) (
  input  logic            clk,
  input  logic            rst_n,
  input  real             x1,
  input  logic [7:0]      sel,
  input  real             cint,
  input  real             cx,
  input  real             cd,
  input  real             vref,
  input  real             vout_curve [POINTS],
  input  real             gain_curve [POINTS],
  input  int              points,
  input  real             noise_rms,
  input  longint unsigned seed,
  output real             x2
);

  real noise, v, step, target, gain_now, gain_next, x2_next;

  white_noise #(.STREAM(64'd2)) input_noise (
    .clk, .rst_n, .seed, .rms(noise_rms), .sample(noise)
  );

  ota_gain #(.POINTS(POINTS)) gain_at_now (
    .vout_curve, .gain_curve, .points, .vout(x2), .gain(gain_now)
  );

  ota_gain #(.POINTS(POINTS)) gain_at_next (
    .vout_curve, .gain_curve, .points, .vout(target), .gain(gain_next)
  );

  always_comb begin
    v = 0.0;
    for (int i = 0; i < 8; i++)
      v = v + (sel[i] ? vref : -vref) / 8.0;
    step = (cx * (x1 + noise) - cd * v) / cint;
    target = x2 + step;
  end

  always_comb begin
    x2_next = (x2 * (1.0 + 1.0 / gain_now) + step) / (1.0 + (1.0 + (cx + cd) / cint) / gain_next);
    if (x2_next > vout_curve[points - 1]) x2_next = vout_curve[points - 1];
    if (x2_next < vout_curve[0]) x2_next = vout_curve[0];
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      x2 <= 0.0;
    else
      x2 <= x2_next;

endmodule


// Eight latches on x2. Latch i is high when x2 is above threshold i.
module snirot_quantizer (
  input  real        x2,
  input  real        thresholds [8],
  output logic [7:0] therm
);

  always_comb
    for (int i = 0; i < 8; i++)
      therm[i] = x2 > thresholds[i];

endmodule


module snirot_model #(
  parameter int POINTS = 64
) (
  input  logic            clk,
  input  logic            rst_n,
  input  real             u,
  input  real             vrefp,
  input  real             vrefn,
  input  real             vcm,
  input  real             unit_p [8],
  input  real             unit_n [8],
  input  real             cint1,
  input  real             vout_curve1 [POINTS],
  input  real             gain_curve1 [POINTS],
  input  int              points1,
  input  real             settle_error1,
  input  real             noise_rms1,
  input  real             flicker_rms1,
  input  real             cint2,
  input  real             cx2,
  input  real             cd2,
  input  real             vout_curve2 [POINTS],
  input  real             gain_curve2 [POINTS],
  input  int              points2,
  input  real             noise_rms2,
  input  real             thresholds [8],
  input  longint unsigned seed,
  output logic [7:0]      therm,
  output logic [7:0]      sel,
  output logic [2:0]      pointer,
  output real             x1,
  output real             x2
);

  snirot_int1 #(.POINTS(POINTS)) int1 (
    .clk, .rst_n, .u, .sel, .unit_p, .unit_n, .cint(cint1), .vrefp, .vrefn, .vcm,
    .vout_curve(vout_curve1), .gain_curve(gain_curve1), .points(points1),
    .settle_error(settle_error1), .noise_rms(noise_rms1), .flicker_rms(flicker_rms1), .seed, .x1
  );

  snirot_int2 #(.POINTS(POINTS)) int2 (
    .clk, .rst_n, .x1, .sel, .cint(cint2), .cx(cx2), .cd(cd2), .vref(vrefp - vrefn),
    .vout_curve(vout_curve2), .gain_curve(gain_curve2), .points(points2),
    .noise_rms(noise_rms2), .seed, .x2
  );

  snirot_quantizer quantizer (.x2, .thresholds, .therm);

  dwa dwa (.clk, .rst_n, .therm, .sel, .pointer);

endmodule
