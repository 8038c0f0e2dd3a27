// kurtrim amplifier and trim DAC unit, behavioural, for OpenVAF

`include "disciplines.vams"
`include "constants.vams"

// Smooth clamp of v into [low, high], rounded over about width
`define SOFTPLUS(x) (((x) > 40.0) ? (x) : ln(1.0 + exp(x)))
`define CLAMP(v, low, high, width) ((v) - (width) * `SOFTPLUS(((v) - (high)) / (width)) + (width) * `SOFTPLUS(((low) - (v)) / (width)))

// Level that the dominant node holds against the gain, with the two walls
`define HELD(v) ((v) - vrest + width_high * limexp(((v) - wall_high) / width_high) - width_low * limexp((wall_low - (v)) / width_low))

// Two-stage op-amp: a resistor-loaded pair into a and b, then a second stage
// with a dominant pole and two pole-zero pairs. a is the inn drain, so inp pulls current
// into a and out rises with v(a) - v(b). The second stage has one set of gain, poles and zero for each mode,
// because the switches load out differently in amplify and in calibration, and cal picks the set.
module kurtrim_amp(vdd, vss, inp, inn, a, b, out, cal);
  inout vdd, vss, inp, inn, a, b, out, cal;
  electrical vdd, vss, inp, inn, a, b, out, cal;
  electrical dominant, second, third, dominant_cal, second_cal, third_cal;

  // stage 1
  (* type = "instance" *) parameter real gm1 = 4.0e-4 from (0:inf);
  (* type = "instance" *) parameter real itail = 10.0e-6 from (0:inf);
  (* type = "instance" *) parameter real rl = 15.0e3 from (0:inf);
  (* type = "instance" *) parameter real vos = 0.0;

  // input noise, white density and flicker corner
  (* type = "instance" *) parameter real en_white = 10.0e-9 from [0:inf);
  (* type = "instance" *) parameter real en_corner = 1.0e3 from [0:inf);

  // stage 2 in amplify and in calibration: peak gain and its dominant pole, two pole-zero pairs
  (* type = "instance" *) parameter real gain2 = 100.0 from (0:inf);
  (* type = "instance" *) parameter real pole1 = 1.0e3 from (0:inf);
  (* type = "instance" *) parameter real pole2 = 1.0e6 from (0:inf);
  (* type = "instance" *) parameter real zero2 = 1.0e12 from (0:inf);
  (* type = "instance" *) parameter real pole3 = 1.0e12 from (0:inf);
  (* type = "instance" *) parameter real zero3 = 1.0e12 from (0:inf);
  (* type = "instance" *) parameter real gain2_cal = 100.0 from (0:inf);
  (* type = "instance" *) parameter real pole1_cal = 1.0e3 from (0:inf);
  (* type = "instance" *) parameter real pole2_cal = 1.0e6 from (0:inf);
  (* type = "instance" *) parameter real zero2_cal = 1.0e12 from (0:inf);
  (* type = "instance" *) parameter real pole3_cal = 1.0e12 from (0:inf);
  (* type = "instance" *) parameter real zero3_cal = 1.0e12 from (0:inf);

  // output range
  (* type = "instance" *) parameter real vrest = 0.5;
  (* type = "instance" *) parameter real wall_high = 0.8;
  (* type = "instance" *) parameter real width_high = 0.05 from (0:inf);
  (* type = "instance" *) parameter real wall_low = 0.2;
  (* type = "instance" *) parameter real width_low = 0.05 from (0:inf);
  (* type = "instance" *) parameter real out_low = 0.05;
  (* type = "instance" *) parameter real out_high = 1.7;
  (* type = "instance" *) parameter real rout = 100.0 from (0:inf);
  (* type = "instance" *) parameter real idd = 100.0e-6 from [0:inf);

  real vid, pair, calibrating;
  real rdominant, rsecond, limit_width;

  analog begin
    rdominant = 1.0e6;
    rsecond = 1.0e3;
    limit_width = 0.02;

    // the pair steers the tail between a and b
    vid = V(inp, inn) + vos;
    pair = 0.5 * itail * tanh(gm1 * vid / itail);
    I(vdd, a) <+ 0.5 * itail + pair;
    I(vdd, b) <+ 0.5 * itail - pair;
    I(a, vss) <+ V(a, vss) / rl;
    I(b, vss) <+ V(b, vss) / rl;

    // input voltage noise as a current between a and b, where gm1 vid / 2
    // each way gives v(a, b) = gm1 rl vid
    I(a, b) <+ white_noise(pow(0.5 * gm1 * en_white, 2), "white");
    I(a, b) <+ flicker_noise(pow(0.5 * gm1 * en_white, 2) * en_corner, 1.0, "flicker");

    // Dominant pole. The gain falls as 1 / (1 + exp((v - wall_high) / width_high)
    // + exp((wall_low - v) / width_low)) towards each rail, as the stage-2
    // devices leave saturation, while the gain-bandwidth stays, so the output
    // recovers from a rail as fast as the transistors do.
    // Each mode has a chain of its own that follows the same input, and cal
    // blends their outputs. Poles and zeros that moved with cal made the
    // transient stall at clock edges.
    I(dominant, vss) <+ (`HELD(V(dominant, vss)) - gain2 * V(a, b)) / rdominant;
    I(dominant, vss) <+ ddt(V(dominant, vss)) / (`M_TWO_PI * pole1 * rdominant);
    I(dominant_cal, vss) <+ (`HELD(V(dominant_cal, vss)) - gain2_cal * V(a, b)) / rdominant;
    I(dominant_cal, vss) <+ ddt(V(dominant_cal, vss)) / (`M_TWO_PI * pole1_cal * rdominant);

    // pole-zero pairs, (1 + s/zero) / (1 + s/pole) each
    I(second, vss) <+ (V(second, vss) - V(dominant, vss)) / rsecond;
    I(second, vss) <+ ddt(V(second, vss) / (`M_TWO_PI * pole2) - V(dominant, vss) / (`M_TWO_PI * zero2)) / rsecond;
    I(third, vss) <+ (V(third, vss) - V(second, vss)) / rsecond;
    I(third, vss) <+ ddt(V(third, vss) / (`M_TWO_PI * pole3) - V(second, vss) / (`M_TWO_PI * zero3)) / rsecond;
    I(second_cal, vss) <+ (V(second_cal, vss) - V(dominant_cal, vss)) / rsecond;
    I(second_cal, vss) <+ ddt(V(second_cal, vss) / (`M_TWO_PI * pole2_cal)
        - V(dominant_cal, vss) / (`M_TWO_PI * zero2_cal)) / rsecond;
    I(third_cal, vss) <+ (V(third_cal, vss) - V(second_cal, vss)) / rsecond;
    I(third_cal, vss) <+ ddt(V(third_cal, vss) / (`M_TWO_PI * pole3_cal)
        - V(second_cal, vss) / (`M_TWO_PI * zero3_cal)) / rsecond;

    // output of the chain that cal picks, clamped again because the zeros can overshoot a step
    calibrating = 0.5 * (1.0 + tanh((V(cal, vss) - 0.5 * V(vdd, vss)) / 0.05));
    I(out, vss) <+ (V(out, vss) - `CLAMP(V(third, vss) + calibrating * V(third_cal, third),
        out_low, out_high, limit_width)) / rout;

    // quiescent supply current of both stages and the bias
    I(vdd, vss) <+ idd;
  end
endmodule

// One trim DAC unit: a current source steered into a or b by its bit, the
// way the unit's NMOS switch pair does. The half-step unit goes to b with
// cal and to vss without it, so for that unit a is tied to vss.
module kurtrim_dac_unit(vdd, bit, a, b);
  inout vdd, bit, a, b;
  electrical vdd, bit, a, b;

  (* type = "instance" *) parameter real iu = 0.1e-6 from [0:inf);
  (* type = "instance" *) parameter real error = 0.0;
  (* type = "instance" *) parameter real vthreshold = 0.9;
  (* type = "instance" *) parameter real vswing = 0.03 from (0:inf);

  real current, to_a;

  analog begin
    current = iu * (1.0 + error);
    to_a = 0.5 * (1.0 + tanh((V(bit) - vthreshold) / vswing));
    I(vdd, a) <+ current * to_a;
    I(vdd, b) <+ current * (1.0 - to_a);
  end
endmodule
