// Real-number model of the Bazel loop in volts, with the modulator's pins.
`timescale 1ns / 1ps

module modulator #(
    parameter real p1 = 0.97,              // C1 / (C1 + Cs/2)
    parameter real p2 = 0.95,              // C2 / (C2 + Cs2)
    parameter real a = 0.2,                // comparator weight on v1, small signal
    parameter real a_full = a,             // secant weight at full v1 swing
    parameter real gain_input = 2.0,
    parameter real gain_reference = 2.0,
    parameter real cs2_kick = 0.0103,      // share of v1 - v2 lost to Cs2
    parameter real offset = 0.0,           // V at the summing input
    parameter real noise = 0.0,            // V rms at the summing input
    parameter integer seed = 1,
    parameter real ktc_noise = 0.0,        // V rms on v1 each cycle
    parameter real leak = 0.0,             // V on v1 each cycle
    parameter real v1_start = 0.0,
    parameter real v2_start = 0.0
) (
    input real inp,
    input real inn,
    input real refp,
    input real refn,
    input real vdd,
    input wire clk,
    output logic \bit 
);

  // vdd is carried for pin compatibility only. The loop scales with refp - refn.

  localparam real v1_knee = 0.02;          // V, end of the small-signal weight
  localparam real v1_full = 0.09;          // V, where a_full is measured
  localparam real slope = (a_full * v1_full - a * v1_knee) / (v1_full - v1_knee);

  // LOOP STATE
  real v1 = v1_start;                      // differential, V
  real v2 = v2_start;
  real v1_sampled = v1_start;              // held on Cs2 through phase 1
  real dac = -1.0;
  real weighted_v1;
  real comparator_noise;
  real sampled_noise;
  integer noise_seed = seed;
  integer ktc_seed = seed ^ 32'h2545f491;  // far from any small seed's sequence

  initial \bit  = 1'b0;

  // PHASE 1: DECISION, CS2 KICK, SAMPLING
  // Both Gaussian sequences are drawn every cycle whatever their rms, so that one seed gives the
  // same realisation at every noise level.
  always @(posedge clk) begin
    comparator_noise = noise * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;

    // SUMMING INPUT
    // Piecewise linear in v1: slope a up to v1_knee, then the line through a_full * v1_full. It is
    // written in line because a function call costs Icarus more than the arithmetic.
    if (v1 > v1_knee) weighted_v1 = a * v1_knee + slope * (v1 - v1_knee);
    else if (v1 < -v1_knee) weighted_v1 = -(a * v1_knee + slope * (-v1 - v1_knee));
    else weighted_v1 = a * v1;
    dac = (v2 + weighted_v1 + offset + comparator_noise > 0.0) ? 1.0 : -1.0;
    \bit  <= (dac > 0.0);
    v1 = v1 - cs2_kick * (v1 - v2);
    v1_sampled = v1;
  end

  // PHASE 2: CHARGE SHARING
  always @(negedge clk) begin
    sampled_noise = ktc_noise * $dist_normal(ktc_seed, 0, 1000000) * 1.0e-6;
    v1 = p1 * v1 + (1.0 - p1) * (gain_input * (inp - inn) - gain_reference * dac * (refp - refn))
         + sampled_noise + leak;
    v2 = p2 * v2 + (1.0 - p2) * v1_sampled;
  end

endmodule
