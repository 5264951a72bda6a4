`timescale 1ns / 1ps

module model_run;

  localparam real PERIOD = 1.0e3 / 0.6;
  localparam real INPUT_STEP = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  real        vin = 0.0;
  logic       noise_on = 1'b1;
  real        decision_time = 20e-9;
  int         seed = 1;
  wire  [9:0] code, d;
  wire        done, trk, smp, cmp_clk, cmp, rdy;

  conifer_adc_model model (.*);

  always #(PERIOD / 2) clk = !clk;

  // stimulus
  real   levels[$];
  bit    sine = 1'b0;
  real   amplitude, offset, frequency;
  int    conversions;
  int    codes_file;
  int    sampled_file = 0;
  int    converted = 0;

  function automatic real sine_at(input real when);
    return offset + amplitude * $sin(6.283185307179586 * frequency * when);
  endfunction

  initial begin
    string path, text;
    int    file, noise;
    real   value;

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "model_run: no +codes=FILE");
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "model_run: cannot write '%s'", path);
    if ($value$plusargs("sampled=%s", path)) begin
      sampled_file = $fopen(path, "w");
      if (sampled_file == 0) $fatal(1, "model_run: cannot write '%s'", path);
    end
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("noise=%d", noise)) noise_on = noise != 0;
    if ($value$plusargs("decision_time=%s", text) && $sscanf(text, "%g", decision_time) != 1)
      $fatal(1, "model_run: unreadable +decision_time=%s", text);

    if ($value$plusargs("levels=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model_run: cannot open levels '%s'", path);
      while ($fscanf(file, "%g", value) == 1) levels.push_back(value);
      if (!$feof(file)) $fatal(1, "model_run: unreadable entry in levels '%s'", path);
      $fclose(file);
      conversions = levels.size();
      if (conversions == 0) $fatal(1, "model_run: no levels in '%s'", path);
      vin = levels[0];
    end else if ($value$plusargs("sine=%s", text)) begin
      if ($sscanf(text, "%g,%g,%g", amplitude, offset, frequency) != 3)
        $fatal(1, "model_run: unreadable +sine=%s", text);
      if (!$value$plusargs("samples=%d", conversions) || conversions <= 0)
        $fatal(1, "model_run: +sine needs +samples=N");
      sine = 1'b1;
      vin = sine_at(0.0);
    end else
      $fatal(1, "model_run: give +levels=FILE or +sine=A,OFFSET,F");

    // reset released at a falling clock edge, start held high for back-to-back frames
    #(2.25 * PERIOD);
    rst_n = 1'b1;
    start = 1'b1;
  end

  // a sine moves only while the converter tracks, in steps fine enough for the tracking delay
  always @(posedge smp)
    if (sine)
      while (smp) begin
        vin = sine_at($realtime * 1e-9);
        #(INPUT_STEP);
      end

  // the sampled input of each frame, read 1 ns after the model takes it
  always @(negedge smp)
    if (sampled_file != 0) begin
      #1.0;
      $fdisplay(sampled_file, "%.12e %.9e %.9e", $realtime * 1e-9 - 1e-9, vin, model.sampled);
    end

  always @(posedge done) begin
    $fdisplay(codes_file, "%0d %0d", converted, code);
    converted++;
    if (converted == conversions) begin
      $fclose(codes_file);
      if (sampled_file != 0) $fclose(sampled_file);
      $finish;
    end
    if (!sine) vin = levels[converted];
  end

endmodule
