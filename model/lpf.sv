// Third-order Butterworth low-pass

module lpf;

  import model_text::PI;

  real corner;
  real pole;
  real demod;
  real slope;

  // States from the input u: a real pole, then a Q = 1 pair, both at the corner
  function automatic void derivative(real u, real pole_now, real demod_now, real slope_now,
                                     output real pole_rate, output real demod_rate,
                                     output real slope_rate);
    pole_rate = corner * (u - pole_now);
    demod_rate = slope_now;
    slope_rate = corner * corner * (pole_now - demod_now) - corner * slope_now;
  endfunction

  function automatic void setup(real corner_hz, real level);
    corner = 2.0 * PI * corner_hz;
    pole = level;
    demod = level;
    slope = 0.0;
  endfunction

  // Step by fourth-order Runge-Kutta, the input held over the step
  function automatic real step(real u, real dt);
    real k1p, k1d, k1s, k2p, k2d, k2s, k3p, k3d, k3s, k4p, k4d, k4s;
    derivative(u, pole, demod, slope, k1p, k1d, k1s);
    derivative(u, pole + 0.5 * dt * k1p, demod + 0.5 * dt * k1d, slope + 0.5 * dt * k1s, k2p, k2d, k2s);
    derivative(u, pole + 0.5 * dt * k2p, demod + 0.5 * dt * k2d, slope + 0.5 * dt * k2s, k3p, k3d, k3s);
    derivative(u, pole + dt * k3p, demod + dt * k3d, slope + dt * k3s, k4p, k4d, k4s);
    pole += dt / 6.0 * (k1p + 2.0 * k2p + 2.0 * k3p + k4p);
    demod += dt / 6.0 * (k1d + 2.0 * k2d + 2.0 * k3d + k4d);
    slope += dt / 6.0 * (k1s + 2.0 * k2s + 2.0 * k3s + k4s);
    return demod;
  endfunction

endmodule
