`timescale 1ps/1fs

module pa_model_tb;

  localparam real DEGREE = 3.14159265358979323846 / 180.0;

  real venv = 0.0;
  real drive_phase = 0.0;
  bit  en = 1'b1;
  real rf_amp, rf_phase, supply_current, standby_current;

  pa_model model (.venv, .drive_phase, .en, .rf_amp, .rf_phase, .supply_current, .standby_current);

  string stimulus_path, output_path, period_text;
  real   period_ps;
  int    stimulus, result, line_number;

  // present value and running integral (V ps, A ps) of each output
  real     in_phase = 0.0, quadrature = 0.0, current = 0.0, standby = 0.0;
  real     in_phase_sum = 0.0, quadrature_sum = 0.0, current_sum = 0.0, standby_sum = 0.0;
  realtime last_change = 0.0, period_start = 0.0;

  // exact integration of the piecewise-constant outputs
  task automatic integrate();
    in_phase_sum += in_phase * ($realtime - last_change);
    quadrature_sum += quadrature * ($realtime - last_change);
    current_sum += current * ($realtime - last_change);
    standby_sum += standby * ($realtime - last_change);
    last_change = $realtime;
  endtask

  task automatic sample_outputs();
    integrate();
    in_phase = rf_amp * $cos(rf_phase * DEGREE);
    quadrature = rf_amp * $sin(rf_phase * DEGREE);
    current = supply_current;
    standby = standby_current;
  endtask

  task automatic close_period();
    realtime span;
    integrate();
    span = $realtime - period_start;
    $fdisplay(result, "%.17g %.17g %.17g %.17g", in_phase_sum / span, quadrature_sum / span, current_sum / span,
              standby_sum / span);
    in_phase_sum = 0.0;
    quadrature_sum = 0.0;
    current_sum = 0.0;
    standby_sum = 0.0;
    period_start = $realtime;
  endtask

  // lines of 'venv_v phase_deg', or 'venv_v phase_deg en' with en 0 or 1; EN stays high without it
  task automatic next_sample(output bit found, output real v, output real p, output bit e);
    string line, first, second, third, rest;
    found = 0;
    while (!found && !$feof(stimulus)) begin
      if ($fgets(line, stimulus) > 0) begin
        line_number++;
        if (line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
        first = "";
        second = "";
        third = "";
        rest = "";
        void'($sscanf(line, "%s %s %s %s", first, second, third, rest));
        if (first != "" && first[0] != "#") begin
          if (second == "" || rest != "" || !model.is_number(first) || !model.is_number(second)
              || (third != "" && third != "0" && third != "1"))
            $fatal(1, "pa_model_tb: %s:%0d: expected 'venv_v phase_deg [en]', got: %s",
                   stimulus_path, line_number, line);
          v = first.atoreal();
          p = second.atoreal();
          e = third != "0";
          found = 1;
        end
      end
    end
  endtask

  always @(rf_amp or rf_phase or supply_current) sample_outputs();

  initial begin
    int  samples;
    bit  found, e;
    real v, p;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "pa_model_tb: no +stimulus=FILE");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "pa_model_tb: no +output=FILE");
    if (!$value$plusargs("period_ps=%s", period_text)) $fatal(1, "pa_model_tb: no +period_ps=T");
    if (!model.is_number(period_text) || !(period_text.atoreal() > 0.0))
      $fatal(1, "pa_model_tb: +period_ps=%s is not a period", period_text);
    period_ps = period_text.atoreal();

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "pa_model_tb: cannot open the stimulus %s", stimulus_path);
    result = $fopen(output_path, "w");
    if (result == 0) $fatal(1, "pa_model_tb: cannot write %s", output_path);

    // one delta, so that the model has read its table and set its outputs before the first sample
    #0;
    sample_outputs();

    // sample k holds over [k T, (k + 1) T), and its average is written when it ends
    samples = 0;
    next_sample(found, v, p, e);
    while (found) begin
      #(samples * period_ps - $realtime);
      if (samples > 0) close_period();
      venv = v;
      drive_phase = p;
      en = e;
      samples++;
      next_sample(found, v, p, e);
    end
    if (samples == 0) $fatal(1, "pa_model_tb: %s holds no samples", stimulus_path);
    #(samples * period_ps - $realtime);
    close_period();

    $fclose(stimulus);
    $fclose(result);
    $finish;
  end

endmodule
