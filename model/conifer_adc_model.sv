`timescale 1ns / 1ps

// real-number model of the converter around the product's sar_logic
module conifer_adc_model #(
  parameter string PARAMS = ""
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  real        vin,
  input  logic       noise_on,
  input  real        decision_time,
  input  int         seed,
  output logic [9:0] code,
  output logic       done,
  output logic       trk,
  output logic       smp,
  output logic       cmp_clk,
  output logic       cmp,
  output logic       rdy,
  output logic [9:0] d
);

  localparam real BOLTZMANN = 1.380649e-23;

  sar_logic logic_core (.*);

  // parameters from the block runs
  real vtap, buffer_offset, ctop, chold, comparator_offset, comparator_noise;
  real reference_noise, residue, temperature;
  real plate[10];
  real dummy;
  real tracking_delay[9];
  real plates_total;

  function automatic string parameter_name(input int index);
    string names[10] = '{"vtap", "buffer_offset", "ctop", "chold", "comparator_offset",
                         "comparator_noise", "reference_noise", "residue", "temperature", "cd"};
    if (index < 10) return names[index];
    if (index < 19) return $sformatf("tracking_delay_%0d", index - 10);
    return $sformatf("c%0d", index - 19);
  endfunction

  task automatic load(input string path);
    int     file, index, count;
    string  line, name;
    real    value;
    bit     seen[32];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file '%s'", path);
    foreach (seen[i]) seen[i] = 1'b0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) continue;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      count = $sscanf(line, "%s %g", name, value);
      if (count != 2) $fatal(1, "model: unreadable line in '%s': %s", path, line);
      if (name == "vtap")                   begin vtap = value;              seen[0] = 1; end
      else if (name == "buffer_offset")     begin buffer_offset = value;     seen[1] = 1; end
      else if (name == "ctop")              begin ctop = value;              seen[2] = 1; end
      else if (name == "chold")             begin chold = value;             seen[3] = 1; end
      else if (name == "comparator_offset") begin comparator_offset = value; seen[4] = 1; end
      else if (name == "comparator_noise")  begin comparator_noise = value;  seen[5] = 1; end
      else if (name == "reference_noise")   begin reference_noise = value;   seen[6] = 1; end
      else if (name == "residue")           begin residue = value;           seen[7] = 1; end
      else if (name == "temperature")       begin temperature = value;       seen[8] = 1; end
      else if (name == "cd")                begin dummy = value;             seen[9] = 1; end
      else if ($sscanf(name, "tracking_delay_%d", index) == 1 && index >= 0 && index <= 8 &&
               name == $sformatf("tracking_delay_%0d", index)) begin
        tracking_delay[index] = value;
        seen[10 + index] = 1;
      end
      else if ($sscanf(name, "c%d", index) == 1 && index >= 0 && index <= 9 &&
               name == $sformatf("c%0d", index)) begin
        plate[index] = value;
        seen[19 + index] = 1;
      end
      // other names (the trim bench's taps, for one) are carried along unused
    end
    $fclose(file);
    for (int i = 0; i < 29; i++)
      if (!seen[i]) $fatal(1, "model: parameter %s missing from '%s'", parameter_name(i), path);
    if (ctop <= 0.0 || chold <= 0.0) $fatal(1, "model: ctop and chold must be positive");

    plates_total = dummy;
    foreach (plate[i]) plates_total += plate[i];
  endtask

  initial begin
    string path;
    path = PARAMS;
    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file (+params=FILE)");
    load(path);
  end

  // seeded gaussian source, xorshift64* and box-muller
  longint unsigned state;
  bit              seeded = 1'b0;

  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return real'((state * 64'd2685821657736338717) >> 11) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input real sigma);
    real u1, u2;
    if (!seeded) begin
      state  = 64'h9E3779B97F4A7C15 * longint'(seed + 1);
      seeded = 1'b1;
    end
    u1 = uniform();
    u2 = uniform();
    if (u1 < 1e-300) u1 = 1e-300;
    if (!noise_on) return 0.0;
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // input history for the tracking delay
  localparam int HISTORY = 256;
  real    history_time[HISTORY];
  real    history_value[HISTORY];
  int     newest = 0;
  int     stored = 0;

  always @(vin) begin
    newest = (newest + 1) % HISTORY;
    history_time[newest] = $realtime * 1e-9;
    history_value[newest] = vin;
    if (stored < HISTORY) stored++;
  end

  // a sine arrives in fine steps and is interpolated, or extrapolated past its last step;
  // a dc level holds from its step
  function automatic real input_at(input real when);
    int  index, older;
    real gap;
    index = newest;
    if (history_time[index] <= when) begin
      older = (index - 1 + HISTORY) % HISTORY;
      gap = history_time[index] - history_time[older];
      if (stored < 2 || gap > 100e-9 || when - history_time[index] > 100e-9) return history_value[index];
      return history_value[index] + (history_value[index] - history_value[older]) *
             (when - history_time[index]) / gap;
    end
    for (int k = 1; k < stored; k++) begin
      older = (index - 1 + HISTORY) % HISTORY;
      if (history_time[older] <= when) begin
        gap = history_time[index] - history_time[older];
        if (gap > 100e-9) return history_value[older];
        return history_value[older] + (history_value[index] - history_value[older]) *
               (when - history_time[older]) / gap;
      end
      index = older;
    end
    return history_value[index];
  endfunction

  function automatic real tracking_delay_at(input real level);
    real position;
    int  index;
    position = level / 0.1;
    if (position <= 0.0) return tracking_delay[0];
    if (position >= 8.0) return tracking_delay[8];
    index = int'($floor(position));
    return tracking_delay[index] + (position - index) * (tracking_delay[index + 1] - tracking_delay[index]);
  endfunction

  // sampling at the fall of smp
  real sampled, sampling_noise;

  always @(negedge smp) begin
    real now;
    now = $realtime * 1e-9;
    sampled = input_at(now - tracking_delay_at(vin));
    sampling_noise = gaussian($sqrt(BOLTZMANN * (temperature + 273.15) / ctop)) -
                     gaussian($sqrt(BOLTZMANN * (temperature + 273.15) / chold));
  end

  // comparator: fires on cmp_clk, q settles 1 ns ahead of rdy, both reset while cmp_clk is low
  logic [9:0] previous_trial;
  real        top_less_hold;

  function automatic real dac_step_weight(input logic [9:0] present, input logic [9:0] past);
    real change;
    change = 0.0;
    for (int i = 0; i < 10; i++)
      change += (real'(present[i]) - real'(past[i])) * (2.0 ** i);
    return change < 0.0 ? -change : change;
  endfunction

  initial begin
    cmp = 1'b0;
    rdy = 1'b0;
  end

  always @(posedge smp) previous_trial = 10'd0;

  always @(posedge cmp_clk) begin
    real        vdac, raised, scale;
    logic [9:0] trial;
    bit         decision;

    trial = d;
    scale = dac_step_weight(trial, previous_trial) / 256.0;
    if (scale > 1.0) scale = 1.0;
    previous_trial = trial;

    vdac = vtap + buffer_offset + residue * scale + gaussian(reference_noise);
    raised = 0.0;
    for (int i = 0; i < 10; i++)
      if (trial[i]) raised += plate[i];
    top_less_hold = (raised * vdac - plates_total * sampled) / ctop + sampling_noise;
    decision = top_less_hold < comparator_offset + gaussian(comparator_noise);

    #((decision_time - 1e-9) * 1e9);
    if (cmp_clk) begin
      cmp = decision;
      #1.0;
      if (cmp_clk) rdy = 1'b1;
    end
  end

  always @(negedge cmp_clk) begin
    rdy = 1'b0;
    cmp = 1'b0;
  end

endmodule
