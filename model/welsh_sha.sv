// Real-number model of the WELSH sample-and-hold, evaluated once per clock cycle.
module welsh_sha
  import welsh_model_pkg::*;
(
  input  logic              clk,
  input  real               inp,
  input  real               inn,
  input  real               inp_slope,  // V/s
  input  real               inn_slope,  // V/s
  input  logic signed [4:0] trim,
  input  logic              noise_on,
  output real               outp,
  output real               outn,
  output logic              p2e
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real VCM = 0.6;
  localparam real P2E_ADVANCE = 1.0;  // ns
  localparam real PI = 3.141592653589793;
  localparam int FIXED_POINT_STEPS = 6;

  real c1, c2, cp, cs, rsrc, ron0, ron1, ron2, ron4;
  real a0, a1, a2, a3, a4, gbw, slew, t_hold;
  real q0, q1, q2, q3, q4, q5, offset, trim_step, noise_sample, noise_hold;
  real beta;
  longint unsigned state;
  real rise_time;

  // PARAMETERS AND SEED
  initial begin
    real value[string];
    rise_time = 0.0;
    read_parameters(string_plusarg("params"), value);
    c1 = value["c1"];
    c2 = value["c2"];
    cp = value["cp"];
    cs = value["cs"];
    rsrc = value["rsrc"];
    ron0 = value["ron0"];
    ron1 = value["ron1"];
    ron2 = value["ron2"];
    ron4 = value["ron4"];
    a0 = value["a0"];
    a1 = value["a1"];
    a2 = value["a2"];
    a3 = value["a3"];
    a4 = value["a4"];
    gbw = value["gbw"];
    slew = value["slew"];
    t_hold = value["t_hold"];
    q0 = value["q0"];
    q1 = value["q1"];
    q2 = value["q2"];
    q3 = value["q3"];
    q4 = value["q4"];
    q5 = value["q5"];
    offset = value["offset"];
    trim_step = value["trim_step"];
    noise_sample = value["noise_sample"];
    noise_hold = value["noise_hold"];
    beta = c1 / (c1 + c2 + cp);

    state = mix(has_plusarg("seed") ? longint'(integer_plusarg("seed")) : 1);
    outp = VCM;
    outn = VCM;
    p2e = 1'b0;
  end

  // SAMPLE
  function automatic real tracked(real v, real slope);
    real x = v - VCM;
    real ron = ron0 + ron1 * x + ron2 * x * x + ron4 * x * x * x * x;
    return v - (rsrc + ron) * cs * slope;
  endfunction

  // CHARGE REDISTRIBUTION
  function automatic real open_loop_gain(real v);
    return a0 * (1.0 + a1 * v + a2 * v * v + a3 * v * v * v + a4 * v * v * v * v);
  endfunction

  function automatic real redistributed(real d);
    real ideal = d * c2 / c1;
    real out = ideal;
    repeat (FIXED_POINT_STEPS) begin
      real gain = open_loop_gain(out);
      if (gain <= 0.0) $fatal(1, "welsh_sha: open-loop gain %g at output %g V", gain, out);
      out = ideal / (1.0 + 1.0 / (gain * beta));
    end
    return out;
  endfunction

  function automatic real injected(real d);
    return q0 + d * (q1 + d * (q2 + d * (q3 + d * (q4 + d * q5))));
  endfunction

  // HOLD SETTLING
  function automatic real settled(real target);
    real tau = 1.0 / (2.0 * PI * gbw * beta);
    real step = target < 0.0 ? -target : target;
    real sign = target < 0.0 ? -1.0 : 1.0;
    real t_slew;
    if (step <= slew * tau) return target * (1.0 - $exp(-t_hold / tau));
    t_slew = (step - slew * tau) / slew;
    if (t_slew >= t_hold) return sign * slew * t_hold;
    return sign * (step - slew * tau * $exp(-(t_hold - t_slew) / tau));
  endfunction

  // NOISE
  function automatic longint unsigned mix(longint unsigned seed);
    longint unsigned z = seed + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return z == 0 ? 64'h1 : z;
  endfunction

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // CLOCK CYCLE
  always @(posedge clk) rise_time = $realtime;

  // The model cannot see the next rising clock edge, so P2E falls at the length of the sample
  // phase before it, less the advance. This holds for the 50% duty cycle of the clock.
  always @(negedge clk) begin
    real d;
    real held;
    real wait_time;
    wait_time = $realtime - rise_time - P2E_ADVANCE;
    if (wait_time <= 0.0) $fatal(1, "welsh_sha: sample phase of %g ns is too short", wait_time + P2E_ADVANCE);

    d = tracked(inp, inp_slope) - tracked(inn, inn_slope);
    held = redistributed(d) + injected(d) / c1;
    held = settled(held + offset + trim_step * real'(trim));
    if (noise_on) held += noise_sample * gaussian() + noise_hold * gaussian();
    if (!is_finite(held)) $fatal(1, "welsh_sha: held value is not finite");

    p2e = 1'b1;
    /* verilator lint_off ZERODLY */
    #(wait_time);
    /* verilator lint_on ZERODLY */
    outp = VCM + held / 2.0;
    outn = VCM - held / 2.0;
    p2e = 1'b0;
  end

endmodule
