// Band-limited IF noise ahead of the IP

module if_noise;

  import model_text::PI;

  real centre;
  real drive;
  real corner;
  real in_phase[2];
  real quadrature[2];

  gauss in_phase_source ();
  gauss quadrature_source ();

  // I and Q are white sequences through a second-order Butterworth low-pass whose noise
  // bandwidth is half the band (1.1107 times its corner), mixed up to the centre. The power
  // of the sum is then the density at the centre times the band.
  function automatic void setup(real power, real band, real centre_hz, real step, longint unsigned seed);
    centre = centre_hz;
    corner = 2.0 * PI * band / (2.0 * 1.1107207345);
    drive = $sqrt(power / (step * band));
    in_phase_source.seed(seed, 2);
    quadrature_source.seed(seed, 3);
    in_phase = '{0.0, 0.0};
    quadrature = '{0.0, 0.0};
  endfunction

  function automatic void derivative(real u, real level, real slope, output real level_rate,
                                     output real slope_rate);
    level_rate = slope;
    slope_rate = corner * corner * (u - level) - $sqrt(2.0) * corner * slope;
  endfunction

  function automatic void filter_step(real u, real dt, inout real state[2]);
    real a1, a2, b1, b2, c1, c2, d1, d2;
    derivative(u, state[0], state[1], a1, a2);
    derivative(u, state[0] + 0.5 * dt * a1, state[1] + 0.5 * dt * a2, b1, b2);
    derivative(u, state[0] + 0.5 * dt * b1, state[1] + 0.5 * dt * b2, c1, c2);
    derivative(u, state[0] + dt * c1, state[1] + dt * c2, d1, d2);
    state[0] += dt / 6.0 * (a1 + 2.0 * b1 + 2.0 * c1 + d1);
    state[1] += dt / 6.0 * (a2 + 2.0 * b2 + 2.0 * c2 + d2);
  endfunction

  // Noise voltage at the end of a step
  function automatic real step(real t1, real dt);
    real angle = 2.0 * PI * centre * t1;
    filter_step(drive * in_phase_source.normal(), dt, in_phase);
    filter_step(drive * quadrature_source.normal(), dt, quadrature);
    return in_phase[0] * $cos(angle) - quadrature[0] * $sin(angle);
  endfunction

endmodule
