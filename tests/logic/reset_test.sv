`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 1.0e3 / 0.6;

  // one sar_logic for each state of the inputs at reset: start, cmp and rdy low or high, and
  // clk stopped low, stopped high or running; every register powers up unknown, and later a
  // comparator answers each firing so that inner registers reach the outputs
  localparam int CASES = 24;

  logic             clk_running = 1'b0;
  logic             clocks_free = 1'b0;
  logic             comparator_on = 1'b0;
  logic             rst_n;
  logic [CASES-1:0] clk, start, cmp, rdy;
  wire  [CASES-1:0] trk, smp, cmp_clk, done;
  wire  [9:0]       d [CASES];
  wire  [9:0]       code [CASES];

  always #(PERIOD / 2) clk_running = !clk_running;

  for (genvar i = 0; i < CASES; i++) begin : state
    localparam int CLOCK = i / 8;

    logic fired = 1'b0;

    always @(posedge cmp_clk[i]) begin
      #100.0;
      fired = cmp_clk[i];
    end

    always @(negedge cmp_clk[i]) fired = 1'b0;

    assign start[i] = i[0];
    assign cmp[i]   = i[1];
    assign rdy[i]   = comparator_on ? fired : i[2];
    assign clk[i]   = clocks_free || CLOCK == 2 ? clk_running : CLOCK == 1;

    sar_logic dut (.clk(clk[i]), .rst_n, .start(start[i]), .cmp(cmp[i]), .rdy(rdy[i]),
                   .trk(trk[i]), .smp(smp[i]), .d(d[i]), .cmp_clk(cmp_clk[i]), .code(code[i]),
                   .done(done[i]));
  end

  // unknown or floating output bits of every case
  int unknowns = 0;

  task automatic check(input string point);
    int count;
    for (int i = 0; i < CASES; i++) begin
      count = 0;
      for (int b = 0; b < 10; b++) begin
        count += d[i][b] !== 1'b0 && d[i][b] !== 1'b1;
        count += code[i][b] !== 1'b0 && code[i][b] !== 1'b1;
      end
      count += trk[i] !== 1'b0 && trk[i] !== 1'b1;
      count += smp[i] !== 1'b0 && smp[i] !== 1'b1;
      count += cmp_clk[i] !== 1'b0 && cmp_clk[i] !== 1'b1;
      count += done[i] !== 1'b0 && done[i] !== 1'b1;
      if (count > 0) begin
        unknowns += count;
        $display("%0.1f ns: FAIL %0d unknown outputs %s, start %b cmp %b rdy %b clk %s: trk %b smp %b d %b cmp_clk %b code %b done %b",
                 $realtime, count, point, start[i], cmp[i], rdy[i],
                 i / 8 == 0 ? "low" : i / 8 == 1 ? "high" : "running",
                 trk[i], smp[i], d[i], cmp_clk[i], code[i], done[i]);
      end
    end
  endtask

  initial begin
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #1.0;
    check("just after reset is asserted");
    #(PERIOD * 2.2);
    check("in reset");
    clocks_free = 1'b1;
    #(PERIOD * 1.9);
    check("in reset with the clock running");
    rst_n = 1'b1;
    #1.0;
    check("just after reset is released");
    for (int edges = 1; edges <= 30; edges++) begin
      @(posedge clk_running);
      #(PERIOD / 4);
      if (edges <= 5 || (edges >= 13 && edges <= 15) || edges == 30)
        check($sformatf("%0d clocks after release", edges));
    end
    comparator_on = 1'b1;
    for (int edges = 1; edges <= 30; edges++) begin
      @(posedge clk_running);
      #(PERIOD / 4);
      if (edges == 1 || edges == 12 || edges == 13 || edges == 25 || edges == 30)
        check($sformatf("%0d clocks after the comparator starts", edges));
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
