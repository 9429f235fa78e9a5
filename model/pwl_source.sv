// Piecewise-linear source

module pwl_source;

  real times[$];
  real values[$];
  int index;

  // segment that holds the last time asked for
  real segment_start;
  real segment_end;
  real start_value;
  real slope;

  function automatic void clear();
    times.delete();
    values.delete();
    index = 0;
    segment_start = 0.0;
    segment_end = 0.0;
  endfunction

  function automatic void add(real when, real value);
    times.push_back(when);
    values.push_back(value);
  endfunction

  // Find the segment of a time, the value held before the first point and after the last.
  // Times usually move little from call to call, so the search starts from the last segment.
  function automatic void find(real when);
    while (index > 0 && times[index] > when) index--;
    while (index + 1 < times.size() && times[index + 1] <= when) index++;
    if (when < times[0]) begin
      segment_start = -1e30;
      segment_end = times[0];
      start_value = values[0];
      slope = 0.0;
    end else if (index + 1 >= times.size()) begin
      segment_start = times[index];
      segment_end = 1e30;
      start_value = values[index];
      slope = 0.0;
    end else begin
      segment_start = times[index];
      segment_end = times[index + 1];
      start_value = values[index];
      slope = (values[index + 1] - values[index]) / (segment_end - segment_start);
    end
  endfunction

  function automatic real at(real when);
    if (when < segment_start || when >= segment_end) find(when);
    return start_value + slope * (when - segment_start);
  endfunction

endmodule
