// Limiter

module limiter;

  import model_text::PI;

  real delay;
  real offset;

  // input-referred noise, one pole
  real noise_decay;
  real noise_drive;
  real noise;

  real last_input;
  bit scheduled_level;
  real pending[$];

  // output edges of the current step, each a toggle
  real edges[$];

  gauss source ();

  // The noise is a one-pole process of density noise_nv, and a pole at 2 B / pi gives it
  // the noise bandwidth B
  function automatic void setup(real delay_s, real offset_v, real density, real bandwidth,
                                real step, longint unsigned seed);
    real rms;
    real corner;
    delay = delay_s;
    offset = offset_v;
    source.seed(seed, 1);
    rms = density * $sqrt(bandwidth);
    corner = bandwidth > 0.0 ? 2.0 * bandwidth / PI : 1.0;
    noise_decay = $exp(-2.0 * PI * corner * step);
    noise_drive = rms * $sqrt(1.0 - noise_decay * noise_decay);
    noise = rms * source.normal();
    pending.delete();
    edges.delete();
  endfunction

  // Take the first input and the output level it gives
  function automatic bit start(real value);
    last_input = value + noise + offset;
    scheduled_level = last_input > 0.0;
    return scheduled_level;
  endfunction

  // Place a crossing of the input within the step and send it on after the delay
  function automatic void step(real t0, real t1, real value);
    real input_now;
    noise = noise * noise_decay + noise_drive * source.normal();
    input_now = value + noise + offset;
    if ((input_now > 0.0) != scheduled_level) begin
      pending.push_back(t0 + (t1 - t0) * last_input / (last_input - input_now) + delay);
      scheduled_level = !scheduled_level;
    end
    last_input = input_now;

    edges.delete();
    while (pending.size() > 0 && pending[0] <= t1) edges.push_back(pending.pop_front());
  endfunction

endmodule
