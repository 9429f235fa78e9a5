// Hysteresis slicer with its threshold mean

module slicer;

  real hysteresis;
  real section;
  real mean1;
  real mean2;
  real threshold;
  bit data;

  // time of a DATA edge in the current step, or -1
  real edge_time;

  // Three RC sections of equal R with C, C and 2C, as in the circuit
  function automatic void derivative(real demod, real mean1_now, real mean2_now, real threshold_now,
                                     real section_s, output real mean1_rate,
                                     output real mean2_rate, output real threshold_rate);
    mean1_rate = ((demod - mean1_now) - (mean1_now - mean2_now)) / section_s;
    mean2_rate = ((mean1_now - mean2_now) - (mean2_now - threshold_now)) / section_s;
    threshold_rate = (mean2_now - threshold_now) / (2.0 * section_s);
  endfunction

  function automatic void ladder_step(real demod, real dt, real section_s, inout real m1,
                                      inout real m2, inout real thr);
    real a1, a2, a3, b1, b2, b3, c1, c2, c3, d1, d2, d3;
    derivative(demod, m1, m2, thr, section_s, a1, a2, a3);
    derivative(demod, m1 + 0.5 * dt * a1, m2 + 0.5 * dt * a2, thr + 0.5 * dt * a3, section_s, b1, b2, b3);
    derivative(demod, m1 + 0.5 * dt * b1, m2 + 0.5 * dt * b2, thr + 0.5 * dt * b3, section_s, c1, c2, c3);
    derivative(demod, m1 + dt * c1, m2 + dt * c2, thr + dt * c3, section_s, d1, d2, d3);
    m1 += dt / 6.0 * (a1 + 2.0 * b1 + 2.0 * c1 + d1);
    m2 += dt / 6.0 * (a2 + 2.0 * b2 + 2.0 * c2 + d2);
    thr += dt / 6.0 * (a3 + 2.0 * b3 + 2.0 * c3 + d3);
  endfunction

  // Scale the sections so that a step reaches 63 % at tau, from the unit ladder's own step
  function automatic void setup(real hysteresis_v, real tau, real level);
    real m1 = 0.0;
    real m2 = 0.0;
    real thr = 0.0;
    real previous = 0.0;
    real dt = 1e-3;
    real time_now = 0.0;
    real target = 1.0 - $exp(-1.0);
    while (thr < target) begin
      previous = thr;
      ladder_step(1.0, dt, 1.0, m1, m2, thr);
      time_now += dt;
    end
    section = tau / (time_now - dt * (thr - target) / (thr - previous));
    hysteresis = hysteresis_v;
    settle(level);
    data = 0;
    edge_time = -1.0;
  endfunction

  function automatic void settle(real level);
    mean1 = level;
    mean2 = level;
    threshold = level;
  endfunction

  // DATA is 1 while demod lies below the threshold by more than half the hysteresis, 0 while
  // above by more than half. The edge is placed where the difference crosses that level.
  function automatic void step(real t0, real t1, real demod0, real demod1);
    real error0 = threshold - demod0;
    real error1;
    real level;
    ladder_step(0.5 * (demod0 + demod1), t1 - t0, section, mean1, mean2, threshold);
    error1 = threshold - demod1;
    edge_time = -1.0;
    if (data == 0 && error1 > 0.5 * hysteresis) level = 0.5 * hysteresis;
    else if (data == 1 && error1 < -0.5 * hysteresis) level = -0.5 * hysteresis;
    else return;
    data = !data;
    edge_time = t0 + (t1 - t0) * fraction(error0, error1, level);
  endfunction

  function automatic real fraction(real from, real to, real level);
    real share;
    if (to == from) return 1.0;
    share = (level - from) / (to - from);
    return share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
  endfunction

endmodule
