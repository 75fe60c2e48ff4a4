// Continuous-time model of the tuned mixer pole, its tuning detector and the biquad.
`include "disciplines.vams"
`include "constants.vams"

// LOGIC LEVEL
// A smooth step from 0 to 1 around half of the logic supply, so that the solver never meets a
// discontinuity at a control edge.
`define LEVEL(v, supply) (0.5 * (1.0 + tanh(((v) - 0.5 * (supply)) / (0.05 * (supply)))))

// MIXER
// Source and switch resistance seen at one mixer output: Reff(v) = r0 (1 + compression v^2), where v is
// the voltage across it, and an offset current drawn from the output at zero voltage. The testbench that
// sets them holds the output at a level v from the source and reads v and i, which this law returns.
// The law's factor is kept above a half, so that a fitted negative compression cannot take the
// resistance to zero under a large tone.
module switch_resistance(src, out);
  inout src, out;
  electrical src, out;
  parameter real r0 = 500.0 from (0:inf);
  parameter real compression = 0.0;
  parameter real offset = 0.0;
  analog begin
    I(src, out) <+ V(src, out) / (r0 * max(1.0 + compression * V(src, out) * V(src, out), 0.5)) - offset;
  end
endmodule

// BANK
// C(code) = fixed + sum of each set bit's capacitance, from the extracted bank at the same corner.
module bank(top, b5, b4, b3, b2, b1, b0);
  inout top;
  input b5, b4, b3, b2, b1, b0;
  electrical top, b5, b4, b3, b2, b1, b0;
  parameter real fixed = 200e-12 from (0:inf);
  parameter real c5 = 160e-12, c4 = 80e-12, c3 = 40e-12, c2 = 20e-12, c1 = 10e-12, c0 = 5e-12;
  parameter real vlogic = 1.2 from (0:inf);
  real capacitance;
  analog begin
    capacitance = fixed + c5 * `LEVEL(V(b5), vlogic) + c4 * `LEVEL(V(b4), vlogic)
                + c3 * `LEVEL(V(b3), vlogic) + c2 * `LEVEL(V(b2), vlogic)
                + c1 * `LEVEL(V(b1), vlogic) + c0 * `LEVEL(V(b0), vlogic);
    I(top) <+ capacitance * ddt(V(top));
  end
endmodule

// INJECTION
// Pushes gm v(in) into out_p and draws it from out_n while en is high.
module injection(in_p, in_n, out_p, out_n, en);
  input in_p, in_n, en;
  inout out_p, out_n;
  electrical in_p, in_n, out_p, out_n, en;
  parameter real gm = 1e-3;
  parameter real vlogic = 1.2 from (0:inf);
  real current;
  analog begin
    current = gm * V(in_p, in_n) * `LEVEL(V(en), vlogic);
    I(out_p) <+ -current;
    I(out_n) <+ current;
  end
endmodule

// ATTENUATOR
module attenuator(in_p, in_n, out_p, out_n);
  input in_p, in_n;
  output out_p, out_n;
  electrical in_p, in_n, out_p, out_n;
  parameter real ratio = 0.70322 from (0:1);
  analog begin
    V(out_p) <+ 0.5 * (V(in_p) + V(in_n)) + 0.5 * ratio * V(in_p, in_n);
    V(out_n) <+ 0.5 * (V(in_p) + V(in_n)) - 0.5 * ratio * V(in_p, in_n);
  end
endmodule

// SQUARER
// Mean differential output current main Am^2 - replica Ar^2 + offset in each chopper phase, for tones
// of peak amplitude Am and Ar. The mean of v^2 over a sine is half its peak squared, hence the 2. The
// inputs are AC coupled, as the cells' coupling capacitors and leakers are, so a DC offset of a node
// (the mixer's offset current through its resistance) never reaches the square law.
module squarer(main_p, main_n, rep_p, rep_n, chop, out_p, out_n, en);
  input main_p, main_n, rep_p, rep_n, chop, en;
  inout out_p, out_n;
  electrical main_p, main_n, rep_p, rep_n, chop, out_p, out_n, en;
  electrical main_dc, rep_dc;
  parameter real main0 = 1e-3, replica0 = 1e-3, offset0 = 0.0;
  parameter real main1 = 1e-3, replica1 = 1e-3, offset1 = 0.0;
  parameter real coupling_hz = 272e3 from (0:inf);
  parameter real vlogic = 1.2 from (0:inf);
  real tau, phase, gain_main, gain_replica, offset, main_ac, rep_ac, current;
  analog begin
    tau = 1.0 / (2.0 * `M_PI * coupling_hz);
    I(main_dc) <+ V(main_dc) - V(main_p, main_n) + tau * ddt(V(main_dc));
    I(rep_dc) <+ V(rep_dc) - V(rep_p, rep_n) + tau * ddt(V(rep_dc));
    main_ac = V(main_p, main_n) - V(main_dc);
    rep_ac = V(rep_p, rep_n) - V(rep_dc);
    phase = `LEVEL(V(chop), vlogic);
    gain_main = (1.0 - phase) * main0 + phase * main1;
    gain_replica = (1.0 - phase) * replica0 + phase * replica1;
    offset = (1.0 - phase) * offset0 + phase * offset1;
    current = (2.0 * gain_main * main_ac * main_ac - 2.0 * gain_replica * rep_ac * rep_ac + offset)
              * `LEVEL(V(en), vlogic);
    I(out_p) <+ -0.5 * current;
    I(out_n) <+ 0.5 * current;
  end
endmodule

// LOOP FILTER
// Integrating capacitor on each input, dumped to the reset level while rst is high.
module loop_filter(in_p, in_n, rst);
  inout in_p, in_n;
  input rst;
  electrical in_p, in_n, rst;
  parameter real capacitance = 1e-12 from (0:inf);
  parameter real reset_resistance = 1e3 from (0:inf);
  parameter real reset_level = 0.6;
  parameter real vlogic = 1.2 from (0:inf);
  real conductance;
  analog begin
    conductance = `LEVEL(V(rst), vlogic) / reset_resistance + 1e-12;
    I(in_p) <+ capacitance * ddt(V(in_p)) + conductance * (V(in_p) - reset_level);
    I(in_n) <+ capacitance * ddt(V(in_n)) + conductance * (V(in_n) - reset_level);
  end
endmodule

// COMPARATOR INPUT
// The input less the comparator's offset, whose sign the strobed latch takes.
module comparator_input(in_p, in_n, out);
  input in_p, in_n;
  output out;
  electrical in_p, in_n, out;
  parameter real offset = 0.0;
  analog begin
    V(out) <+ V(in_p, in_n) - offset;
  end
endmodule

// BIQUAD
// Gm-C biquad with the damping and feedback cells of the circuit:
//   c1 dx/dt = gin (v + k3 v^3) - gd x - gf y,   c2 dy/dt = gi x
// so that gain = gin / gf, w0^2 = gf gi / (c1 c2) and w0 / q = gd / c1. The input cell's cubic term
// keeps its ratio k3 = g3 / g1 to the cell's own transconductance.
module biquad(in_p, in_n, out_p, out_n, vcm);
  input in_p, in_n, vcm;
  output out_p, out_n;
  electrical in_p, in_n, out_p, out_n, vcm;
  electrical x, y;
  parameter real gain = 5.0 from (0:inf);
  parameter real f0 = 1e6 from (0:inf);
  parameter real q = 1.0 from (0:inf);
  parameter real g1 = 1e-4 from (0:inf);
  parameter real g3 = 0.0;
  parameter real c1 = 1e-12 from (0:inf);
  parameter real c2 = 1e-12 from (0:inf);
  real w0, gf, gi, gd, gin, v;
  analog begin
    w0 = 2.0 * `M_PI * f0;
    gf = w0 * sqrt(c1 * c2);
    gi = gf;
    gd = w0 * c1 / q;
    gin = gain * gf;
    v = V(in_p, in_n);
    I(x) <+ c1 * ddt(V(x)) - gin * (v + g3 / g1 * v * v * v) + gd * V(x) + gf * V(y);
    I(y) <+ c2 * ddt(V(y)) - gi * V(x);
    V(out_p) <+ V(vcm) + 0.5 * V(y);
    V(out_n) <+ V(vcm) - 0.5 * V(y);
  end
endmodule
