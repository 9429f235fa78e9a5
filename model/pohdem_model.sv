// Pohdem real-number model

module pohdem_model;

  import model_text::*;

  localparam real NOMINAL_CARRIER = 2e6;
  localparam real FADE_FREQUENCY = 36e3;
  localparam real FADE_DEPTH = 0.5;

  // Parameters from the block runs
  real parameter_value[string];
  string parameter_keys[$] = '{"vdd", "pulse_ns", "trigger_ns", "recovery_ns", "lim_delay_ns",
                               "lim_offset_mv", "fc_khz", "hyst_mv", "thr_tau_us", "noise_nv",
                               "noise_bw_mhz"};
  real vdd;

  // Run settings
  string params_path;
  string stimulus_path;
  string data_path;
  string wave_path;
  real fif;
  real settle_fif;
  real amp;
  real snr_db;
  real noise_bw_hz;
  real step;
  longint unsigned seed;
  bit tone;
  bit fade;
  bit with_snr;

  // Pattern of the record
  string bits;
  real rate;
  real lead;
  int phase_line;
  int envelope_line;

  // Noise sums
  real if_noise_value;
  real if_noise_squares;
  real limiter_noise_squares;
  int noise_samples;

  // Chain state
  real demod;
  real demod_before;
  real settled;
  int data_file;
  int wave_file;
  int wave_every;
  int data_edges;

  limiter limiter_block ();
  doubler doubler_block ();
  oneshot oneshot_block ();
  lpf lpf_block ();
  slicer slicer_block ();
  if_noise if_noise_source ();
  pwl_source phase_source ();
  pwl_source envelope_source ();
  eye eye_measure ();

  // Limits of each parameter
  function automatic bit in_range(string name, real value, output string limits);
    case (name)
      "vdd": begin limits = "above 0 and at most 5"; return value > 0.0 && value <= 5.0; end
      "pulse_ns", "trigger_ns": begin limits = "above 0 and at most 10000"; return value > 0.0 && value <= 1e4; end
      "recovery_ns", "lim_delay_ns": begin limits = "0 to 10000"; return value >= 0.0 && value <= 1e4; end
      "lim_offset_mv": begin limits = "-1000 to 1000"; return value >= -1e3 && value <= 1e3; end
      "fc_khz": begin limits = "above 0 and at most 20000"; return value > 0.0 && value <= 2e4; end
      "hyst_mv": begin limits = "0 to 1000"; return value >= 0.0 && value <= 1e3; end
      "thr_tau_us": begin limits = "above 0 and at most 1e7"; return value > 0.0 && value <= 1e7; end
      "noise_nv": begin limits = "0 to 1e6"; return value >= 0.0 && value <= 1e6; end
      "noise_bw_mhz": begin limits = "above 0 and at most 10000"; return value > 0.0 && value <= 1e4; end
      default: begin limits = "none"; return 0; end
    endcase
  endfunction

  function automatic bit known_key(string name);
    foreach (parameter_keys[index]) if (parameter_keys[index] == name) return 1;
    return 0;
  endfunction

  // Read name = value lines, with # comments and blank lines
  task automatic read_parameters(string path);
    int file;
    int number = 0;
    string line;
    string name;
    string text;
    string limits;
    int equals;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pohdem_model: parameter file %s cannot be read", path);
    while ($fgets(line, file) > 0) begin
      number++;
      for (int position = 0; position < line.len(); position++) begin
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      end
      line = trim(line);
      if (line == "") continue;

      equals = -1;
      for (int position = 0; position < line.len(); position++) begin
        if (line[position] == "=") begin
          equals = position;
          break;
        end
      end
      if (equals < 0)
        $fatal(1, "pohdem_model: parameter file %s line %0d is not name = value: '%s'", path, number, line);
      name = trim(line.substr(0, equals - 1));
      text = trim(line.substr(equals + 1, line.len() - 1));
      if (!known_key(name))
        $fatal(1, "pohdem_model: parameter file %s line %0d has an unknown key '%s'", path, number, name);
      if (parameter_value.exists(name))
        $fatal(1, "pohdem_model: parameter file %s line %0d gives %s a second time", path, number, name);
      if (!to_real(text, value))
        $fatal(1, "pohdem_model: parameter file %s line %0d: %s is not a finite number: '%s'", path, number, name, text);
      if (!in_range(name, value, limits))
        $fatal(1, "pohdem_model: parameter file %s line %0d: %s %g is outside %s", path, number, name, value, limits);
      parameter_value[name] = value;
    end
    $fclose(file);

    // fill the optional keys
    if (!parameter_value.exists("recovery_ns")) parameter_value["recovery_ns"] = 0.0;
    if (!parameter_value.exists("lim_offset_mv")) parameter_value["lim_offset_mv"] = 0.0;
    if (!parameter_value.exists("noise_nv")) parameter_value["noise_nv"] = 0.0;
    if (parameter_value["noise_nv"] > 0.0 && !parameter_value.exists("noise_bw_mhz"))
      $fatal(1, "pohdem_model: parameter file %s gives noise_nv but no noise_bw_mhz", path);
    if (!parameter_value.exists("noise_bw_mhz")) parameter_value["noise_bw_mhz"] = 1.0;
    foreach (parameter_keys[index])
      if (!parameter_value.exists(parameter_keys[index]))
        $fatal(1, "pohdem_model: parameter file %s has no %s", path, parameter_keys[index]);
    vdd = parameter_value["vdd"];
  endtask

  // Read a number plusarg within limits, or take its default
  function automatic real number_plusarg(string name, string text, bit given, real fallback,
                                         real lowest, real highest);
    real value;
    if (!given) return fallback;
    if (!to_real(text, value))
      $fatal(1, "pohdem_model: +%s is not a finite number: '%s'", name, text);
    if (value < lowest || value > highest)
      $fatal(1, "pohdem_model: +%s %g is outside %g to %g", name, value, lowest, highest);
    return value;
  endfunction

  function automatic bit switch_plusarg(string name, string text, bit given);
    if (!given) return 0;
    if (text != "0" && text != "1") $fatal(1, "pohdem_model: +%s must be 0 or 1, not '%s'", name, text);
    return text == "1";
  endfunction

  task automatic read_plusargs();
    string text;
    bit given;
    real value;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "pohdem_model: no parameter file given (+params=FILE)");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) stimulus_path = "";
    if (!$value$plusargs("data=%s", data_path)) data_path = "";
    if (!$value$plusargs("wave=%s", wave_path)) wave_path = "";
    given = $value$plusargs("tone=%s", text);
    tone = switch_plusarg("tone", text, given);
    given = $value$plusargs("fade=%s", text);
    fade = switch_plusarg("fade", text, given);
    given = $value$plusargs("fif=%s", text);
    fif = number_plusarg("fif", text, given, NOMINAL_CARRIER, 1e5, 1e8);
    given = $value$plusargs("settle_fif=%s", text);
    settle_fif = number_plusarg("settle_fif", text, given, fif, 1e5, 1e8);
    given = $value$plusargs("amp=%s", text);
    amp = number_plusarg("amp", text, given, 0.002, 1e-9, 10.0);
    given = $value$plusargs("snr_db=%s", text);
    with_snr = given;
    snr_db = number_plusarg("snr_db", text, given, 0.0, -100.0, 200.0);
    given = $value$plusargs("noise_bw_hz=%s", text);
    noise_bw_hz = number_plusarg("noise_bw_hz", text, given, 300e3, 1e3, 2e6);
    given = $value$plusargs("step_ns=%s", text);
    step = 1e-9 * number_plusarg("step_ns", text, given, 1.0, 1e-3, 10.0);
    given = $value$plusargs("seed=%s", text);
    value = number_plusarg("seed", text, given, 1.0, 0.0, 1e15);
    if (value != $floor(value)) $fatal(1, "pohdem_model: +seed must be a whole number, not '%s'", text);
    seed = longint'(value);

    if (tone && stimulus_path != "") $fatal(1, "pohdem_model: give +tone=1 or +stimulus=FILE, not both");
    if (!tone && stimulus_path == "") $fatal(1, "pohdem_model: give +stimulus=FILE or +tone=1");
    if (fade && !tone) $fatal(1, "pohdem_model: +fade=1 goes with +tone=1, a record carries its own fade");
    if (tone && settle_fif != fif) $fatal(1, "pohdem_model: +settle_fif goes with a record, a tone settles on 2 MHz");
  endtask

  // Read the pattern line and the phase and envelope sources that tools/gfsk.tcl writes
  task automatic read_stimulus(string path);
    int file;
    int number = 0;
    int open_source = 0;
    bit closed[2] = '{0, 0};
    bit pattern_found = 0;
    string line;
    words_t words;
    real when;
    real value;
    real last;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pohdem_model: stimulus file %s cannot be read", path);
    phase_source.clear();
    envelope_source.clear();
    while ($fgets(line, file) > 0) begin
      number++;
      words = split(line);
      if (words.size() == 0) continue;

      // points of an open source
      if (open_source != 0) begin
        if (words[0] != "+")
          $fatal(1, "pohdem_model: stimulus file %s line %0d: the source before it has no closing '+ )'", path, number);
        if (words.size() == 2 && words[1] == ")") begin
          closed[open_source - 1] = 1;
          open_source = 0;
          continue;
        end
        if (words.size() % 2 != 1)
          $fatal(1, "pohdem_model: stimulus file %s line %0d holds a time without a value", path, number);
        for (int index = 1; index < words.size(); index += 2) begin
          if (!to_real(words[index], when) || !to_real(words[index + 1], value))
            $fatal(1, "pohdem_model: stimulus file %s line %0d: '%s %s' is not a time and a value", path, number,
                   words[index], words[index + 1]);
          last = open_source == 1 ? (phase_source.times.size() > 0 ? phase_source.times[$] : -1.0)
                             : (envelope_source.times.size() > 0 ? envelope_source.times[$] : -1.0);
          if (when <= last)
            $fatal(1, "pohdem_model: stimulus file %s line %0d goes back in time at %g s", path, number, when);
          if (open_source == 1) phase_source.add(when, value);
          else envelope_source.add(when, value);
        end
        continue;
      end

      if (words[0] == "*" && words.size() > 2 && words[1] == "pattern") begin
        read_pattern(path, number, words);
        pattern_found = 1;
      end else if (words[0] == "Vphase" || words[0] == "Venvelope") begin
        if (words[words.size() - 1] != "PWL(")
          $fatal(1, "pohdem_model: stimulus file %s line %0d: %s is not a PWL source", path, number, words[0]);
        open_source = words[0] == "Vphase" ? 1 : 2;
        if ((open_source == 1 ? phase_line : envelope_line) != 0)
          $fatal(1, "pohdem_model: stimulus file %s line %0d gives %s a second time", path, number, words[0]);
        if (open_source == 1) phase_line = number;
        else envelope_line = number;
      end else if (words[0][0] == "+") begin
        $fatal(1, "pohdem_model: stimulus file %s line %0d continues no source", path, number);
      end
    end
    $fclose(file);

    if (!pattern_found) $fatal(1, "pohdem_model: stimulus file %s has no pattern line", path);
    if (phase_line == 0 || !closed[0] || phase_source.times.size() < 2)
      $fatal(1, "pohdem_model: stimulus file %s has no complete Vphase source", path);
    if (envelope_line == 0 || !closed[1] || envelope_source.times.size() < 2)
      $fatal(1, "pohdem_model: stimulus file %s has no complete Venvelope source", path);
    if (phase_source.times[$] < lead + bits.len() / rate)
      $fatal(1, "pohdem_model: stimulus file %s ends at %g s, before its last bit", path, phase_source.times[$]);
  endtask

  // Take bits, rate and lead from the pattern line
  task automatic read_pattern(string path, int number, words_t words);
    bit have_rate = 0;
    bit have_lead = 0;
    string text;
    bits = "";
    for (int index = 2; index < words.size(); index++) begin
      if (words[index].len() > 5 && words[index].substr(0, 4) == "bits=") begin
        bits = words[index].substr(5, words[index].len() - 1);
      end else if (words[index].len() > 5 && words[index].substr(0, 4) == "rate=") begin
        text = words[index].substr(5, words[index].len() - 1);
        have_rate = to_real(text, rate) && rate > 0.0;
      end else if (words[index].len() > 5 && words[index].substr(0, 4) == "lead=") begin
        text = words[index].substr(5, words[index].len() - 1);
        have_lead = to_real(text, lead) && lead >= 0.0;
      end
    end
    if (bits == "" || !have_rate || !have_lead)
      $fatal(1, "pohdem_model: stimulus file %s line %0d is not a pattern line of bits, rate and lead", path, number);
    for (int index = 0; index < bits.len(); index++)
      if (bits[index] != "0" && bits[index] != "1")
        $fatal(1, "pohdem_model: stimulus file %s line %0d: the pattern holds '%s'", path, number, bits.substr(index, index));
  endtask

  // Set every block up at the start of the settling run
  task automatic setup_chain(real start, real carrier);
    real level;
    real start_input = amp * $sin(2.0 * PI * carrier * start);
    bit limiter_level;

    limiter_block.setup(1e-9 * parameter_value["lim_delay_ns"], 1e-3 * parameter_value["lim_offset_mv"],
                        1e-9 * parameter_value["noise_nv"], 1e6 * parameter_value["noise_bw_mhz"], step, seed);
    limiter_level = limiter_block.start(start_input);
    doubler_block.setup(1e-9 * parameter_value["trigger_ns"], limiter_level);
    oneshot_block.setup(vdd, 1e-9 * parameter_value["pulse_ns"], 1e-9 * parameter_value["recovery_ns"]);

    // filter and threshold start at the mean that the pulse width gives
    level = vdd * (1.0 - 2.0 * carrier * 1e-9 * parameter_value["pulse_ns"]);
    level = level < 0.0 ? 0.0 : level;
    lpf_block.setup(1e3 * parameter_value["fc_khz"], level);
    slicer_block.setup(1e-3 * parameter_value["hyst_mv"], 1e-6 * parameter_value["thr_tau_us"], level);
    demod = level;

    if (with_snr)
      if_noise_source.setup(amp * amp / 2.0 / (10.0 ** (snr_db / 10.0)), noise_bw_hz, NOMINAL_CARRIER, step, seed);
  endtask

  // IF noise ahead of the IP, stepped once a step
  function automatic real if_noise_now(real t1);
    if (!with_snr) return 0.0;
    if_noise_value = if_noise_source.step(t1, step);
    return if_noise_value;
  endfunction

  // Sum the squares of both noises over the run
  function automatic void count_noise();
    noise_samples++;
    if_noise_squares += if_noise_value * if_noise_value;
    limiter_noise_squares += limiter_block.noise * limiter_block.noise;
  endfunction

  task automatic report_noise();
    if (with_snr)
      $display("pohdem_model: IF noise %.4f mV rms over the run, %.4f mV set", 1e3 * $sqrt(if_noise_squares / noise_samples),
               1e3 * amp / $sqrt(2.0) / (10.0 ** (snr_db / 20.0)));
    if (parameter_value["noise_nv"] > 0.0)
      $display("pohdem_model: limiter noise %.4f mV rms over the run, %.4f mV set",
               1e3 * $sqrt(limiter_noise_squares / noise_samples),
               1e-6 * parameter_value["noise_nv"] * $sqrt(1e6 * parameter_value["noise_bw_mhz"]));
  endtask

  // Advance the chain by one step
  function automatic void advance(real t0, real t1, real input_now);
    limiter_block.step(t0, t1, input_now);
    foreach (limiter_block.edges[index]) doubler_block.take(limiter_block.edges[index]);
    doubler_block.step(t1);
    foreach (doubler_block.triggers[index]) oneshot_block.trigger(doubler_block.triggers[index]);
    demod_before = demod;
    demod = lpf_block.step(oneshot_block.mean(t0, t1), t1 - t0);
    slicer_block.step(t0, t1, demod_before, demod);
  endfunction

  // Settle on an unmodulated carrier up to time 0: the filter for at least 50 time constants
  // of its corner and 20 us, then the threshold takes the mean of demod over 40 us of whole
  // IF periods
  task automatic settle_chain(real carrier);
    real settle_time = 50.0 / (2.0 * PI * 1e3 * parameter_value["fc_khz"]);
    real mean_time = $ceil(40e-6 * carrier) / carrier;
    int steps;
    int mean_steps = 0;
    real sum = 0.0;
    real t1;

    settle_time = settle_time > 20e-6 ? settle_time : 20e-6;
    steps = int'($ceil((settle_time + mean_time) / step));
    setup_chain(-steps * step, carrier);
    for (int index = 1; index <= steps; index++) begin
      t1 = (index - steps) * step;
      advance(t1 - step, t1, amp * $sin(2.0 * PI * carrier * t1) + if_noise_now(t1));
      if (t1 > -mean_time) begin
        sum += demod;
        mean_steps++;
      end
    end
    settled = sum / mean_steps;
    slicer_block.settle(settled);
    slicer_block.data = 0;
    $display("pohdem_model: settled for %.1f us on %.4f MHz, threshold at %.5f V", 1e6 * steps * step,
             1e-6 * carrier, settled);
  endtask

  // Write DATA's edges, each as a vertical step
  task automatic record_data();
    real edge_time = slicer_block.edge_time;
    if (edge_time < 0.0) return;
    data_edges++;
    if (data_file == 0) return;
    $fdisplay(data_file, "%.12e %.4f", edge_time, slicer_block.data ? 0.0 : vdd);
    $fdisplay(data_file, "%.12e %.4f", edge_time, slicer_block.data ? vdd : 0.0);
  endtask

  task automatic open_outputs(int steps);
    if_noise_value = 0.0;
    if_noise_squares = 0.0;
    limiter_noise_squares = 0.0;
    noise_samples = 0;
    data_edges = 0;
    data_file = 0;
    wave_file = 0;
    if (data_path != "") begin
      data_file = $fopen(data_path, "w");
      if (data_file == 0) $fatal(1, "pohdem_model: data file %s cannot be written", data_path);
      $fdisplay(data_file, "%.12e %.4f", 0.0, slicer_block.data ? vdd : 0.0);
    end
    if (wave_path != "") begin
      wave_file = $fopen(wave_path, "w");
      if (wave_file == 0) $fatal(1, "pohdem_model: wave file %s cannot be written", wave_path);
      $fdisplay(wave_file, "# time demod threshold data");
      wave_every = (steps + 199999) / 200000;
    end
  endtask

  task automatic write_wave(int index, real t1);
    if (wave_file == 0 || index % wave_every != 0) return;
    $fdisplay(wave_file, "%.9e %.6f %.6f %.4f", t1, demod, slicer_block.threshold,
              slicer_block.data ? vdd : 0.0);
  endtask

  task automatic close_outputs(real t_end);
    if (data_file != 0) begin
      $fdisplay(data_file, "%.12e %.4f", t_end, slicer_block.data ? vdd : 0.0);
      $fclose(data_file);
      $display("pohdem_model: wrote DATA with %0d edges to %s", data_edges, data_path);
    end
    if (wave_file != 0) begin
      $fclose(wave_file);
      $display("pohdem_model: wrote demod, threshold and DATA to %s", wave_path);
    end
  endtask

  // Unmodulated IF at fif after settling on the nominal carrier
  task automatic run_tone();
    real settle_time = 50.0 / (2.0 * PI * 1e3 * parameter_value["fc_khz"]);
    real window_start;
    real window_end;
    real envelope;
    real t1;
    real sum = 0.0;
    int high = 0;
    int samples = 0;
    int steps;

    settle_chain(NOMINAL_CARRIER);
    window_start = settle_time > 20e-6 ? settle_time : 20e-6;
    window_end = window_start + $ceil(20e-6 * fif) / fif;
    steps = int'($ceil(window_end / step));
    open_outputs(steps);
    for (int index = 1; index <= steps; index++) begin
      t1 = index * step;
      envelope = fade ? 1.0 - FADE_DEPTH * (1.0 - $cos(2.0 * PI * FADE_FREQUENCY * t1)) / 2.0 : 1.0;
      advance(t1 - step, t1, amp * envelope * $sin(2.0 * PI * fif * t1) + if_noise_now(t1));
      record_data();
      write_wave(index, t1);
      count_noise();
      if (t1 > window_start && t1 <= window_end) begin
        sum += demod;
        high += slicer_block.data;
        samples++;
      end
    end
    close_outputs(steps * step);
    report_noise();
    $display("pohdem_model: tone at %.4f MHz, %.3f mV peak, mean over %.2f us of whole IF periods",
             1e-6 * fif, 1e3 * amp, 1e6 * (window_end - window_start));
    $display("demod_mean_v = %.6f", sum / samples);
    $display("data_high_fraction = %.6f", 1.0 * high / samples);
  endtask

  // A GFSK record at the carrier fif, the threshold started at its settled value on the carrier
  // settle_fif (fif unless given)
  task automatic run_record();
    real t_end = phase_source.times[$];
    real period = 1.0 / rate;
    real centre;
    real travel = 0.0;
    real excursion;
    real t1;
    int steps = int'($floor(t_end / step));

    // each bit's level is the sign of the phase slope at its centre
    eye_measure.setup(lead, period);
    eye_measure.levels.delete();
    for (int index = 0; index < bits.len(); index++) begin
      centre = lead + (index + 0.5) * period;
      eye_measure.levels.push_back(phase_source.at(centre + 50e-9) > phase_source.at(centre - 50e-9));
    end

    settle_chain(settle_fif);
    open_outputs(steps);
    for (int index = 1; index <= steps; index++) begin
      t1 = index * step;
      advance(t1 - step, t1, amp * envelope_source.at(t1) * $sin(2.0 * PI * fif * t1 + phase_source.at(t1))
              + if_noise_now(t1));
      record_data();
      write_wave(index, t1);
      count_noise();
      eye_measure.sample(t1, slicer_block.threshold - demod);
      excursion = slicer_block.threshold - settled;
      excursion = excursion < 0.0 ? -excursion : excursion;
      if (excursion > travel) travel = excursion;
    end
    eye_measure.finish();
    close_outputs(steps * step);
    report_noise();
    $display("pohdem_model: record of %0d bits at %.1f kbps over %.3f ms, carrier %.4f MHz, %.3f mV peak",
             bits.len(), 1e-3 * rate, 1e3 * t_end, 1e-6 * fif, 1e3 * amp);
    if (eye_measure.overdrive_bits > 0) $display("overdrive_mv = %.4f", 1e3 * eye_measure.overdrive);
    else $display("pohdem_model: no bit follows a bit of the other level, so no overdrive");
    if (eye_measure.backswing_bits > 0) $display("backswing_mv = %.4f", 1e3 * eye_measure.backswing);
    else $display("pohdem_model: no bit lies between two of its own level, so no backswing");
    $display("thr_travel_mv = %.4f", 1e3 * travel);
  endtask

  initial begin
    read_plusargs();
    read_parameters(params_path);
    if (parameter_value["noise_nv"] > 0.0 && 1e6 * parameter_value["noise_bw_mhz"] * step > 0.1)
      $fatal(1, "pohdem_model: noise_bw_mhz %g needs a step of at most %g ns", parameter_value["noise_bw_mhz"],
             1e3 * 0.1 / parameter_value["noise_bw_mhz"]);
    $display("pohdem_model: %s: vdd %g V, pulse %g ns, trigger %g ns, recovery %g ns, limiter delay %g ns",
             params_path, vdd, parameter_value["pulse_ns"], parameter_value["trigger_ns"],
             parameter_value["recovery_ns"], parameter_value["lim_delay_ns"]);
    $display("pohdem_model: corner %g kHz, hysteresis %g mV, threshold mean %g us, limiter offset %g mV",
             parameter_value["fc_khz"], parameter_value["hyst_mv"], parameter_value["thr_tau_us"],
             parameter_value["lim_offset_mv"]);
    if (parameter_value["noise_nv"] > 0.0)
      $display("pohdem_model: limiter noise %g nV/rtHz in %g MHz, seed %0d", parameter_value["noise_nv"],
               parameter_value["noise_bw_mhz"], seed);
    if (with_snr)
      $display("pohdem_model: IF noise at %.1f dB SNR in %.0f kHz about 2 MHz, seed %0d", snr_db,
               1e-3 * noise_bw_hz, seed);
    if (tone) begin
      run_tone();
    end else begin
      read_stimulus(stimulus_path);
      run_record();
    end
    $finish;
  end

endmodule
