// Decision margins of a record

module eye;

  bit levels[$];
  real lead;
  real period;
  real late;

  int window;
  bit has_full;
  bit has_middle;
  real full_high;
  real full_low;
  real middle_high;
  real middle_low;

  real overdrive;
  real backswing;
  int overdrive_bits;
  int backswing_bits;

  function automatic void setup(real lead_s, real period_s);
    lead = lead_s;
    period = period_s;
    late = 0.8e-6;
    window = -1;
    has_full = 0;
    has_middle = 0;
    overdrive = 10.0;
    backswing = -10.0;
    overdrive_bits = 0;
    backswing_bits = 0;
  endfunction

  // Take one sample of thr - demod. Each bit's window starts 0.8 us late for the filter.
  function automatic void sample(real when, real error);
    real position = (when - lead - late) / period;
    int index = int'($floor(position));
    real share = position - index;
    if (index != window) begin
      finish();
      window = index;
    end
    if (index < 0 || index >= levels.size()) return;

    if (!has_full || error > full_high) full_high = error;
    if (!has_full || error < full_low) full_low = error;
    has_full = 1;
    if (share >= 0.25 && share <= 0.75) begin
      if (!has_middle || error > middle_high) middle_high = error;
      if (!has_middle || error < middle_low) middle_low = error;
      has_middle = 1;
    end
  endfunction

  // Close the window. Over a bit that DATA must switch to, the peak of thr - demod toward
  // the bit's level is its overdrive. Over the middle half of a bit equal to both its
  // neighbours, the peak the other way is the backswing.
  function automatic void finish();
    bit level;
    if (window >= 1 && window < levels.size() && has_full) begin
      level = levels[window];
      if (level != levels[window - 1]) begin
        real right_way = level ? full_high : -full_low;
        if (right_way < overdrive) overdrive = right_way;
        overdrive_bits++;
      end
      if (window + 1 < levels.size() && has_middle && level == levels[window - 1]
          && level == levels[window + 1]) begin
        real wrong_way = level ? -middle_low : middle_high;
        if (wrong_way > backswing) backswing = wrong_way;
        backswing_bits++;
      end
    end
    has_full = 0;
    has_middle = 0;
  endfunction

endmodule
