`timescale 1ps/1fs

module pa_model (
  input  real venv,            // V
  input  real drive_phase,     // deg, phase of the switch drive
  input  bit  en,              // high for active
  output real rf_amp,          // V peak
  output real rf_phase,        // deg
  output real supply_current,  // A, mean current drawn from VENV
  output real standby_current  // A, from VDDH, VDRV and VC together while asleep; zero while awake,
                               // where the table holds no figure for those rails
);

  localparam int MAX_POINTS = 64;

  real envelope_delay_ps;
  real phase_delay_ps;
  bit  have_power_down = 0;
  real wakeup_ps;
  real off_supply;
  real off_rails;
  int  points;
  real vdd [MAX_POINTS];
  real amplitude [MAX_POINTS];
  real phase [MAX_POINTS];
  real supply [MAX_POINTS];

  real envelope = 0.0;
  real delayed_phase = 0.0;
  real envelope_clamped;
  int  row;

  // the output returns a wake-up time after EN's last rise, and stops at EN's fall
  bit      awake;
  realtime wake_at;

  function automatic int after_sign(string text, int i);
    if (i < text.len() && (text[i] == "-" || text[i] == "+")) return i + 1;
    return i;
  endfunction

  function automatic int after_digits(string text, int i);
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") i++;
    return i;
  endfunction

  // [-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?, as in tools/pa_model_run.py
  function automatic bit is_number(string text);
`ifdef VERILATOR
    // the %f of Verilator passes any run of +-.0123456789eE to strtod, which reads "1.2.3" as 1.2
    // and "." as 0, so the form is checked by character
    int i, start, digits;
    start = after_sign(text, 0);
    i = after_digits(text, start);
    digits = i - start;
    if (i < text.len() && text[i] == ".") begin
      start = i + 1;
      i = after_digits(text, start);
      digits += i - start;
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      start = after_sign(text, i + 1);
      i = after_digits(text, start);
      if (i == start) return 0;
    end
    return i == text.len();
`else
    // the %f of Icarus takes these forms and also a mantissa without digits ("." or "-.e1"), which
    // is refused here. Icarus keeps its %f because it indexes strings slowly, and the check by
    // character above made a 128,000-sample stream take 18 s instead of 6.5 s.
    real value;
    string rest;
    int i;
    rest = "";
    if ($sscanf(text, "%f%s", value, rest) != 1 || rest != "") return 0;
    i = after_sign(text, 0);
    return text[i] != "." || (i + 1 < text.len() && text[i + 1] >= "0" && text[i + 1] <= "9");
`endif
  endfunction

  // value - value is zero only when the value is finite, and an exponent out of range reads as inf
  function automatic bit is_real(string text);
    real value;
    if (!is_number(text)) return 0;
    value = text.atoreal();
    return value - value == 0.0;
  endfunction

  function automatic bit is_int(string text);
    int start = after_sign(text, 0);
    int i = after_digits(text, start);
    return i > start && i == text.len();
  endfunction

  // the words that $sscanf filled are counted, because the count it returns differs between simulators
  function automatic int count_words(string first, string second, string third, string fourth, string rest);
    return int'(first != "") + int'(second != "") + int'(third != "") + int'(fourth != "") + int'(rest != "");
  endfunction

  function automatic real delay_line(string name, string where, string line, int fields, string first,
                                     string second);
    real delay;
    if (fields != 2 || first != name || !is_real(second))
      $fatal(1, "pa_model: %s: expected '%s D', got: %s", where, name, line);
    delay = second.atoreal();
    if (delay < 0.0) $fatal(1, "pa_model: %s: negative delay %g ps", where, delay);
    return delay;
  endfunction

  task automatic read_table(input string path);
    int    file, line_number, fields, rows;
    string line, where, first, second, third, fourth, rest;
    real   v, a, p, c, count;
    bit    have_envelope_delay, have_phase_delay, have_points, have_wakeup;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pa_model: cannot open the table %s", path);

    line_number = 0;
    rows = 0;
    have_envelope_delay = 0;
    have_phase_delay = 0;
    have_points = 0;
    have_wakeup = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      where = $sformatf("%s:%0d", path, line_number);
      first = "";
      second = "";
      third = "";
      fourth = "";
      rest = "";
      void'($sscanf(line, "%s %s %s %s %s", first, second, third, fourth, rest));
      fields = count_words(first, second, third, fourth, rest);
      if (fields > 0 && first[0] != "#") begin
        if (!have_envelope_delay) begin
          envelope_delay_ps = delay_line("envelope_delay_ps", where, line, fields, first, second);
          have_envelope_delay = 1;

        end else if (!have_phase_delay) begin
          phase_delay_ps = delay_line("phase_delay_ps", where, line, fields, first, second);
          have_phase_delay = 1;

        end else if (!have_points && !have_wakeup && first == "wakeup_ps") begin
          wakeup_ps = delay_line("wakeup_ps", where, line, fields, first, second);
          have_wakeup = 1;

        end else if (!have_points && have_wakeup && !have_power_down && first == "off_current_ua") begin
          if (fields != 5 || !is_real(second) || !is_real(third) || !is_real(fourth) || !is_real(rest))
            $fatal(1, "pa_model: %s: expected 'off_current_ua VENV VDDH VDRV VC', got: %s", where, line);
          off_supply = 1e-6 * second.atoreal();
          off_rails = 1e-6 * (third.atoreal() + fourth.atoreal() + rest.atoreal());
          have_power_down = 1;

        end else if (!have_points) begin
          if (fields != 2 || first != "points" || !is_int(second))
            $fatal(1, "pa_model: %s: expected 'points N', got: %s", where, line);
          // atoreal, because atoi of Icarus reads a signed count as 0 and a long one modulo 2^32
          count = second.atoreal();
          if (count < 2 || count > MAX_POINTS)
            $fatal(1, "pa_model: %s: %s points, the table holds 2 to %0d", where, second, MAX_POINTS);
          points = int'(count);
          have_points = 1;

        end else if (rows < points) begin
          if (fields != 4 || !is_real(first) || !is_real(second) || !is_real(third) || !is_real(fourth))
            $fatal(1, "pa_model: %s: expected 'vdd_v amplitude_v phase_deg supply_a', got: %s", where, line);
          v = first.atoreal();
          a = second.atoreal();
          p = third.atoreal();
          c = fourth.atoreal();
          if (rows > 0 && v <= vdd[rows - 1])
            $fatal(1, "pa_model: %s: vdd %g V does not rise above %g V", where, v, vdd[rows - 1]);
          if (a < 0.0) $fatal(1, "pa_model: %s: negative amplitude %g V", where, a);
          vdd[rows] = v;
          amplitude[rows] = a;
          phase[rows] = p;
          supply[rows] = c;
          rows++;

        end else
          $fatal(1, "pa_model: %s: text after the last of %0d rows: %s", where, points, line);
      end
    end
    $fclose(file);

    if (!have_envelope_delay) $fatal(1, "pa_model: %s: no envelope_delay_ps line", path);
    if (!have_phase_delay) $fatal(1, "pa_model: %s: no phase_delay_ps line", path);
    if (have_wakeup && !have_power_down) $fatal(1, "pa_model: %s: a wakeup_ps line without its off_current_ua line", path);
    if (!have_points) $fatal(1, "pa_model: %s: no points line", path);
    if (rows < points) $fatal(1, "pa_model: %s: %0d of %0d rows", path, rows, points);
  endtask

  function automatic real clamp(real e);
    if (e < vdd[0]) return vdd[0];
    if (e > vdd[points - 1]) return vdd[points - 1];
    return e;
  endfunction

  // row i with vdd[i] <= e <= vdd[i + 1], for e within the table
  function automatic int interval(real e);
    int low = 0, high = points - 1, middle;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (e < vdd[middle]) high = middle;
      else low = middle;
    end
    return low;
  endfunction

  function automatic real interpolate(real e, int i, real low, real high);
    return low + (high - low) * (e - vdd[i]) / (vdd[i + 1] - vdd[i]);
  endfunction

  task automatic evaluate();
    if (!awake) begin
      rf_amp = 0.0;
      rf_phase = delayed_phase;
      supply_current = off_supply;
      standby_current = off_rails;
      return;
    end
    standby_current = 0.0;
    envelope_clamped = clamp(envelope);
    row = interval(envelope_clamped);
    rf_amp = interpolate(envelope_clamped, row, amplitude[row], amplitude[row + 1]);
    rf_phase = delayed_phase + interpolate(envelope_clamped, row, phase[row], phase[row + 1]);
    supply_current = interpolate(envelope_clamped, row, supply[row], supply[row + 1]);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "pa_model: no +table=FILE");
    read_table(path);
    awake = en;
    if (!awake && !have_power_down) $fatal(1, "pa_model: EN is low, and the table has no power-down lines");
    evaluate();
  end

  // transport delays, so every change of venv and of the drive phase arrives, in order, each
  // after the delay of its own path
  always @(venv) envelope <= #(envelope_delay_ps) venv;
  always @(drive_phase) delayed_phase <= #(phase_delay_ps) drive_phase;

  // a rise that a fall overtakes never wakes the output, since only the last rise's time counts.
  // At time 0 a simulator may report EN's initial value as a rise, which changes nothing here.
  always @(en) begin
    if (!en && !have_power_down) $fatal(1, "pa_model: EN is low, and the table has no power-down lines");
    if (en) begin
      wake_at = $realtime + wakeup_ps;
      fork
        begin
          #(wakeup_ps);
          if (en && $realtime >= wake_at - 0.0005) awake = 1;
        end
      join_none
    end else
      awake = 0;
  end

  always @(envelope or delayed_phase or awake) evaluate();

endmodule
