`timescale 1ns/1ps

module wadlo_cal_reset_tb;

  localparam real PERIOD_NS = 2000.0;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp = 1'b0;
  logic       clock_running = 1'b0;
  logic       en_a, cal, fast, bleed, crst, done;
  logic [4:0] trim;

  int unknown_outputs = 0;
  int samples = 0;

  wadlo_cal dut (
    .clk(clk), .en(en), .cmp(cmp), .en_a(en_a), .cal(cal), .fast(fast), .bleed(bleed),
    .crst(crst), .trim(trim), .done(done)
  );

  // clock, held where it stands while stopped
  always begin
    #(PERIOD_NS / 2);
    if (clock_running) clk = ~clk;
  end

  // comparator toggling through the search
  always @(negedge crst) cmp = ~cmp;

  task automatic sample(input string when);
    logic [10:0] outputs;
    outputs = {en_a, cal, fast, bleed, crst, trim, done};
    samples = samples + 1;
    if ($isunknown(outputs)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown output %b %s at %0.1f ns", outputs, when, $realtime);
    end
  endtask

  task automatic sample_for(input real duration_ns, input string when);
    repeat (int'(duration_ns / 250.0)) begin
      #250;
      sample(when);
    end
  endtask

  task automatic enable_to_run();
    en = 1'b1;
    sample_for(140_000.0, "through a start");
  endtask

  initial begin
    // EN unknown from power-up until the bench drives it low, clock stopped
    #(50.0);
    en = 1'b0;
    #(50.0);
    sample_for(5_000.0, "with EN low and the clock stopped low");

    // clock running, EN low
    clock_running = 1'b1;
    sample_for(10_000.0, "with EN low and the clock running");

    // start, then EN low mid-search with the clock running
    enable_to_run();
    en = 1'b1;
    #(3_300.0);
    en = 1'b0;
    sample_for(10_000.0, "after EN fell with the clock running");

    // EN low mid-search with the clock stopped high
    en = 1'b1;
    #(15_000.0);
    wait (clk === 1'b1);
    clock_running = 1'b0;
    #(300.0);
    en = 1'b0;
    sample_for(10_000.0, "after EN fell with the clock stopped high");

    // start again from a stopped clock
    clock_running = 1'b1;
    enable_to_run();

    // EN low in run mode, clock stopped low
    wait (clk === 1'b0);
    clock_running = 1'b0;
    en = 1'b0;
    sample_for(10_000.0, "after EN fell in run mode with the clock stopped low");

    if (samples < 1000) unknown_outputs = unknown_outputs + 1;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
