`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 1.0e3 / 0.6;
  localparam real LSB = 0.8 / 1024.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  real        vin = 0.0;
  logic       noise_on = 1'b0;
  real        decision_time = 100e-9;
  int         seed = 1;
  wire  [9:0] code, d;
  wire        done, trk, smp, cmp_clk, cmp, rdy;

  conifer_adc_model model (.*);

  always #(PERIOD / 2) clk = !clk;

  // failures
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("%0.1f ns: FAIL %s", $realtime, message);
  endtask

  // ideal code of an input in volts; an input on a transition takes either code
  function automatic bit ideal_match(input real level, input logic [9:0] result);
    real position;
    int  below, above;
    position = level / LSB;
    below = $floor(position - 1e-6);
    above = $floor(position + 1e-6);
    if (below < 0) below = 0;
    if (above < 0) above = 0;
    if (below > 1023) below = 1023;
    if (above > 1023) above = 1023;
    return ^result !== 1'bx && (result == below || result == above);
  endfunction

  // r1: no d line moves from the comparator's firing edge until rdy
  bit deciding = 1'b0;
  int decisions = 0;

  always @(posedge cmp_clk) deciding = 1'b1;

  always @(negedge cmp_clk) deciding = 1'b0;

  always @(posedge rdy) begin
    deciding = 1'b0;
    decisions++;
  end

  always @(d)
    if (deciding) fail($sformatf("d moved to %b between the comparator's firing edge and rdy", d));

  // frames: the input at each sampling edge, then its code at done
  real expected[$];
  bit  in_reset = 1'b1;
  int  frames = 0;
  real track_start = 0.0;

  always @(posedge trk) track_start = $realtime;

  // tracking lasts two clocks less the lsb decision
  always @(negedge smp)
    if (!in_reset) begin
      expected.push_back(vin);
      if ($realtime - track_start < 2 * PERIOD - decision_time * 1e9 - 1.0)
        fail($sformatf("tracked for %0.1f ns", $realtime - track_start));
      if (trk !== 1'b0) fail("trk still high when smp falls");
      if (d !== 10'b10_0000_0000) fail($sformatf("d is %b when tracking ends", d));
      decisions = 0;
    end

  // codes
  // code and done change on the same edge, so code is read a little after done rises
  real        last_done = -1.0;
  bit         spacing_checked = 1'b0;
  real        level;
  logic [9:0] result;
  bit         ramp = 1'b0;
  int         previous_code = -1;
  bit         seen[1024];

  always @(posedge done) begin
    #1.0;
    frames++;
    result = code;
    if (spacing_checked && last_done >= 0.0 && ($realtime - last_done < 12 * PERIOD - 1.0 ||
                                                $realtime - last_done > 12 * PERIOD + 1.0))
      fail($sformatf("back-to-back frames %0.1f ns apart", $realtime - last_done));
    last_done = $realtime;
    if (decisions != 10) fail($sformatf("%0d comparator decisions in the frame", decisions));
    if (expected.size() == 0) fail($sformatf("done with code %0d and no sampled frame", result));
    else begin
      level = expected.pop_front();
      if (!ideal_match(level, result))
        fail($sformatf("code %0d for %0.4f LSB", result, level / LSB));
    end
    if (ramp && ^result !== 1'bx) begin
      if (previous_code >= 0 && (result < previous_code || result > previous_code + 1))
        fail($sformatf("ramp code %0d after %0d", result, previous_code));
      previous_code = result;
      seen[result] = 1'b1;
    end
  end

  // done lasts one clock, and no output is unknown out of reset
  always @(posedge clk) begin
    #(PERIOD / 4);
    if (done === 1'b1 && $realtime - last_done > PERIOD) fail("done high for more than one clock");
    if (!in_reset && ^{code, done, d, trk, smp, cmp_clk} === 1'bx) fail("unknown output");
  end

  // stimulus
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic await_done();
    @(posedge done);
    #(2.0);
  endtask

  // the first code after an event must be the ideal code of the input set before it
  task automatic first_code(input string after, input real volts);
    @(posedge done);
    #(2.0);
    if (!ideal_match(volts, code))
      fail($sformatf("first code after %s is %0d, for %0.4f LSB", after, code, volts / LSB));
  endtask

  // reset, with the input moved while it is held
  task automatic apply_reset(input real low_time, input real volts);
    in_reset = 1'b1;
    rst_n = 1'b0;
    expected.delete();
    spacing_checked = 1'b0;
    #1.0;
    if (trk !== 1'b1 || smp !== 1'b1 || cmp_clk !== 1'b0 || done !== 1'b0 || code !== 10'd0)
      fail("outputs not idle and cleared in reset");
    #(low_time / 2);
    vin = volts;
    #(low_time / 2 - 1.0);
    rst_n = 1'b1;
    in_reset = 1'b0;
  endtask

  real levels[] = '{16.5, 158.5, 511.5, 512.5, 583.5, 1008.5, 0.5, 1023.5, 341.3, 682.7, 1.5, 1022.5};

  initial begin
    real ramp_start, ramp_end, slope;
    int  missing;

    // reset released mid-cycle, start already high
    start = 1'b1;
    vin = 700.5 * LSB;
    #(PERIOD * 0.3);
    apply_reset(PERIOD * 2.37, 16.5 * LSB);
    first_code("reset at power-up", 16.5 * LSB);
    spacing_checked = 1'b1;

    // back-to-back frames, each level set while tracking
    foreach (levels[i]) begin
      vin = levels[i] * LSB;
      await_done();
    end

    // reset asserted and released mid-frame
    vin = 777.5 * LSB;
    cycles(5);
    #(PERIOD * 0.41);
    apply_reset(PERIOD * 3.6, 201.5 * LSB);
    first_code("reset released mid-frame", 201.5 * LSB);
    spacing_checked = 1'b1;
    vin = 900.5 * LSB;
    await_done();

    // start dropped briefly mid-frame: frames run on
    cycles(4);
    #(PERIOD * 0.2);
    start = 1'b0;
    vin = 64.5 * LSB;
    #(PERIOD * 2.5);
    start = 1'b1;
    await_done();
    first_code("start dropped briefly mid-frame", 64.5 * LSB);
    vin = 960.5 * LSB;
    await_done();

    // start low over a frame end: the frame in progress finishes, and the converter idles for
    // a few clocks
    cycles(6);
    start = 1'b0;
    vin = 450.5 * LSB;
    spacing_checked = 1'b0;
    await_done();
    cycles(2);
    #(PERIOD * 0.37);
    start = 1'b1;
    first_code("start low over a frame end", 450.5 * LSB);
    spacing_checked = 1'b1;

    // long idle, with the input moved while idle
    cycles(6);
    start = 1'b0;
    vin = 300.5 * LSB;
    spacing_checked = 1'b0;
    await_done();
    frames = 0;
    cycles(20);
    vin = 613.5 * LSB;
    cycles(20);
    if (trk !== 1'b1 || smp !== 1'b1 || cmp_clk !== 1'b0) fail("not tracking while idle");
    if (frames != 0 || expected.size() != 0) fail("a frame ran while idle");
    #(PERIOD * 0.63);
    start = 1'b1;
    first_code("idle", 613.5 * LSB);
    spacing_checked = 1'b1;
    vin = 128.5 * LSB;
    await_done();

    // slow ramp over the whole range, a quarter lsb a frame
    ramp_start = -1.0 * LSB;
    ramp_end = 1025.0 * LSB;
    slope = 0.25 * LSB / (12 * PERIOD);
    vin = ramp_start;
    await_done();
    await_done();
    foreach (seen[i]) seen[i] = 1'b0;
    ramp = 1'b1;
    while (vin < ramp_end) begin
      @(negedge clk);
      vin = vin + slope * PERIOD;
    end
    await_done();
    await_done();
    ramp = 1'b0;
    missing = 0;
    foreach (seen[i])
      if (!seen[i]) begin
        missing++;
        fail($sformatf("ramp never gave code %0d", i));
      end

    $display("frames %0d, ramp codes missing %0d", frames, missing);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(PERIOD * 70000);
    fail("timeout");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
