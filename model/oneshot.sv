// One-shot

// The reference, the threshold generator and the ramp enter as the measured pulse width.
module oneshot;

  real vdd;
  real width;
  real recovery;
  real ready;
  real starts[$];
  real ends[$];

  function automatic void setup(real supply, real width_s, real recovery_s);
    vdd = supply;
    width = width_s;
    recovery = recovery_s;
    ready = -1.0;
    starts.delete();
    ends.delete();
  endfunction

  // Start a pulse unless one runs or recovers
  function automatic void trigger(real when);
    if (when < ready) return;
    starts.push_back(when);
    ends.push_back(when + width);
    ready = when + width + recovery;
  endfunction

  // Mean of pulse_b over the step: VDD less the share of the step spent in a pulse
  function automatic real mean(real t0, real t1);
    real low = 0.0;
    foreach (starts[index]) begin
      real overlap = (ends[index] < t1 ? ends[index] : t1) - (starts[index] > t0 ? starts[index] : t0);
      if (overlap > 0.0) low += overlap;
    end
    while (ends.size() > 0 && ends[0] <= t1) begin
      void'(starts.pop_front());
      void'(ends.pop_front());
    end
    return vdd * (1.0 - low / (t1 - t0));
  endfunction

endmodule
