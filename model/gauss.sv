// Seeded Gaussian source

module gauss;

  import model_text::PI;

  longint unsigned state;
  bit have_spare;
  real spare;

  // Start one stream of a seed
  function automatic void seed(longint unsigned value, int stream);
    state = value * 64'h9E3779B97F4A7C15 + longint'(stream) * 64'hD1B54A32D192ED03;
    have_spare = 0;
  endfunction

  // Draw a uniform number in (0, 1] by SplitMix64
  function automatic real uniform();
    longint unsigned mixed;
    state = state + 64'h9E3779B97F4A7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw a unit Gaussian by Box-Muller, two at a time
  function automatic real normal();
    real radius;
    real angle;
    if (have_spare) begin
      have_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    have_spare = 1;
    return radius * $cos(angle);
  endfunction

endmodule
