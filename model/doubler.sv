// Frequency doubler

module doubler;

  real width;
  bit direct;
  bit late;
  real incoming[$];
  real delayed[$];

  // trigger rising edges of the current step
  real triggers[$];

  function automatic void setup(real width_s, bit level);
    width = width_s;
    direct = level;
    late = level;
    incoming.delete();
    delayed.delete();
    triggers.delete();
  endfunction

  // Take one limiter edge of this step
  function automatic void take(real when);
    incoming.push_back(when);
    delayed.push_back(when + width);
  endfunction

  // The trigger is the limiter output XOR its copy delayed by the trigger width. Edges of
  // both at one instant toggle together, so they make no trigger.
  function automatic void step(real t1);
    real when;
    bit was_high;
    triggers.delete();
    while (incoming.size() > 0 || (delayed.size() > 0 && delayed[0] <= t1)) begin
      if (incoming.size() > 0 && (delayed.size() == 0 || delayed[0] > t1 || incoming[0] <= delayed[0]))
        when = incoming[0];
      else
        when = delayed[0];
      was_high = direct ^ late;
      while (incoming.size() > 0 && incoming[0] == when) begin
        void'(incoming.pop_front());
        direct = !direct;
      end
      while (delayed.size() > 0 && delayed[0] == when) begin
        void'(delayed.pop_front());
        late = !late;
      end
      if (!was_high && (direct ^ late)) triggers.push_back(when);
    end
  endfunction

endmodule
