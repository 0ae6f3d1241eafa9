// scopesine behavioural loop: each block on its differential signal, referred to ground

`include "constants.vams"
`include "disciplines.vams"

// Smooth limit of a degenerated pair: linear with slope 1 near zero, flat at +-1,
// and sharper than tanh for a large shape (p = 2 to 8 on the extracted pairs).
`define LIMIT(u, p) ((u) / pow(1.0 + pow(abs(u), (p)), 1.0 / (p)))

// Degenerated pair into an integrating node: transconductance with its own pole,
// limited by the tail, into a capacitance with its own conductance.
module integrator(inp, inn, out);
  inout inp, inn, out;
  electrical inp, inn, out, x;
  parameter real gm = 15u from (0:inf);
  parameter real fg = 3M from (0:inf);
  parameter real imax = 8u from (0:inf);
  parameter real shape = 3 from (1:inf);
  parameter real g = 1u;
  parameter real c = 15p from (0:inf);

  analog begin
    // input pole, on a node normalised to 1 S
    I(x) <+ V(x) - V(inp, inn);
    I(x) <+ ddt(V(x)) / (`M_TWO_PI * fg);

    I(out) <+ -imax * `LIMIT(gm * V(x) / imax, shape);
    I(out) <+ g * V(out);
    I(out) <+ c * ddt(V(out));
  end
endmodule

// M13, M14 with split tails: the steering pair sets their tail current from VCTL,
// and the pair gives a negative conductance of 1 / (R3 + 2 n Vt / I), limited at I.
module steered_pair(ctl, out);
  inout ctl, out;
  electrical ctl, out;
  parameter real itail = 5u from (0:inf);
  parameter real vs = 0.5;
  parameter real vk = 0.03 from (0:inf);
  parameter real r3 = 45k from [0:inf);
  parameter real vt2 = 80m from (0:inf);
  parameter real shape = 6 from (1:inf);
  real share, current, gneg;

  analog begin
    share = 1.0 / (1.0 + limexp((V(ctl) - vs) / vk));
    current = itail * share + 1e-15;
    gneg = current / (current * r3 + vt2);
    I(out) <+ -current * `LIMIT(gneg * V(out) / current, shape);
  end
endmodule

// Full-wave detector on both phases: the mean of (|v1| + |v2|) pi / 4 over a cycle is
// the peak, and VDET follows offset + gain * peak with its time constant.
module detector(a, b, det);
  inout a, b, det;
  electrical a, b, det;
  parameter real offset = 0.1;
  parameter real gain = 1;
  parameter real tau = 1u from (0:inf);
  real target;

  analog begin
    target = offset + gain * `M_PI / 4 * (abs(V(a)) + abs(V(b)));
    I(det) <+ V(det) - target;
    I(det) <+ tau * ddt(V(det));
  end
endmodule

// Amplitude OTA: output current from VDET - VREF, limited by its tail, with its output
// conductance about the VCTL at which the offset was fitted. Its series R and C are
// elements of the loop netlist.
module ota(ref, det, out);
  inout ref, det, out;
  electrical ref, det, out;
  parameter real gm = 1u from (0:inf);
  parameter real imax = 100n from (0:inf);
  parameter real shape = 2 from (1:inf);
  parameter real offset = 0;
  parameter real g = 0 from [0:inf);
  parameter real vout = 0.5;

  analog begin
    I(out) <+ -imax * `LIMIT(gm * (V(det, ref) - offset) / imax, shape);
    I(out) <+ g * (V(out) - vout);
  end
endmodule
