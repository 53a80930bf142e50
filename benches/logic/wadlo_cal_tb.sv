`timescale 1ns/1ps

module wadlo_cal_tb;

  localparam real PERIOD_NS  = 2000.0;
  localparam real DECIDE_NS  = 900.0;   // A1's decision time after crst falls
  localparam real TOLERANCE  = 1.0;
  localparam int  EDGES      = 100;   // recorded rising edges, past the run edge

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       cmp = 1'b0;
  logic       en_a, cal, fast, bleed, crst, done;
  logic [4:0] trim;

  int  failures = 0;
  real offset   = 0.0;      // A1's offset at VOUT in trim steps, positive for VOUT high
  real en_time  = 0.0;
  real settle_time = 0.0;
  real edge_time [1:EDGES];
  int  edge_index = 0;

  real en_a_rise, cal_fall, bleed_rise, bleed_fall, fast_fall, done_rise;
  real crst_rise [$];
  real crst_fall [$];
  real trim_change [$];

  wadlo_cal dut (
    .clk(clk), .en(en), .cmp(cmp), .en_a(en_a), .cal(cal), .fast(fast), .bleed(bleed),
    .crst(crst), .trim(trim), .done(done)
  );

  // clock
  always #(PERIOD_NS / 2) clk = ~clk;

  // Comparator model. The trim adds (code - 15.5) steps at VOUT and CAL centres the comparator
  // half a step high. After each code write the output shows the opposite state until crst has
  // fallen and the decision time has passed, so a sample taken too early reads wrong.
  function automatic logic vout_low(input logic [4:0] code);
    return offset + (real'(code) - 15.5) < 0.5;
  endfunction

  always @(negedge crst) settle_time = $realtime + DECIDE_NS;

  always @(posedge crst) settle_time = 1.0e12;

  always begin
    #10;
    if (!cal) cmp = 1'b0;
    else if ($realtime >= settle_time) cmp = vout_low(trim);
    else cmp = ~vout_low(trim);
  end

  // edge and output records
  always @(posedge clk) if (en) begin
    edge_index = edge_index + 1;
    if (edge_index <= EDGES) edge_time[edge_index] = $realtime;
  end

  always @(posedge en_a)  en_a_rise  = $realtime;
  always @(negedge cal)   cal_fall   = $realtime;
  always @(posedge bleed) bleed_rise = $realtime;
  always @(negedge bleed) if (en) bleed_fall = $realtime;
  always @(negedge fast)  fast_fall  = $realtime;
  always @(posedge done)  done_rise  = $realtime;
  always @(posedge crst)  crst_rise.push_back($realtime);
  always @(negedge crst)  if (en) crst_fall.push_back($realtime);
  always @(trim)          if (en) trim_change.push_back($realtime);

  task automatic fail(input string message);
    failures = failures + 1;
    $display("check failed: %s (offset %0.2f steps)", message, offset);
  endtask

  task automatic expect_time(input string name, input real actual, input int edge_number);
    if (actual < 0.0 || actual - edge_time[edge_number] > TOLERANCE
        || actual < edge_time[edge_number])
      fail($sformatf("%s at %0.1f ns, not at edge %0d (%0.1f ns)",
                     name, actual - en_time, edge_number, edge_time[edge_number] - en_time));
  endtask

  task automatic expect_off(input string when);
    if (en_a !== 1'b0 || cal !== 1'b1 || fast !== 1'b1 || bleed !== 1'b0 || crst !== 1'b0
        || trim !== 5'b10000 || done !== 1'b0)
      fail($sformatf("outputs not cleared %s", when));
  endtask

  task automatic clear_records();
    edge_index = 0;
    en_a_rise = -1.0; cal_fall = -1.0; bleed_rise = -1.0; bleed_fall = -1.0;
    fast_fall = -1.0; done_rise = -1.0;
    crst_rise.delete(); crst_fall.delete(); trim_change.delete();
  endtask

  // EN rises at a given clock phase
  task automatic start(input real phase_ns);
    en = 1'b0;
    @(posedge clk);
    #(phase_ns);
    clear_records();
    en = 1'b1;
    en_time = $realtime;
  endtask

  // one calibration to run mode, checking the code and every edge
  task automatic calibrate(input real planted, input real phase_ns);
    real answer;
    real expected;

    offset = planted;
    start(phase_ns);
    #(2_000.0 * (dut.RUN_EDGE + 5) - phase_ns);

    answer   = 15.5 - offset;
    expected = answer < 0.0 ? 0.0 : (answer > 31.0 ? 31.0 : answer);
    if (real'(trim) - expected > 0.5001 || expected - real'(trim) > 0.5001)
      fail($sformatf("code %0d against %0.2f", trim, answer));

    expect_time("en_a rise", en_a_rise, 2);
    expect_time("cal fall", cal_fall, 21);
    expect_time("bleed rise", bleed_rise, 21);
    expect_time("bleed fall", bleed_fall, dut.BLEED_EDGE);
    expect_time("fast fall", fast_fall, dut.RUN_EDGE);
    expect_time("done rise", done_rise, dut.RUN_EDGE);

    if (crst_rise.size() != 5 || crst_fall.size() != 5)
      fail($sformatf("%0d crst pulses", crst_rise.size()));
    else
      for (int bit_index = 0; bit_index < 5; bit_index++) begin
        expect_time("crst rise", crst_rise[bit_index], 6 + 3 * bit_index);
        if (crst_fall[bit_index] - crst_rise[bit_index] - PERIOD_NS / 2 > TOLERANCE
            || PERIOD_NS / 2 - (crst_fall[bit_index] - crst_rise[bit_index]) > TOLERANCE)
          fail($sformatf("crst width %0.1f ns", crst_fall[bit_index] - crst_rise[bit_index]));
      end

    foreach (trim_change[change])
      if (!(trim_change[change] - edge_time[9 + 3 * change] <= TOLERANCE
            && trim_change[change] >= edge_time[9 + 3 * change]))
        fail($sformatf("trim change at %0.1f ns", trim_change[change] - en_time));

    if (!(en_a && !cal && !fast && !bleed && !crst && done))
      fail("not in run mode at 140 us");
  endtask

  // EN drop at a time after EN, then a full calibration
  task automatic drop(input real drop_ns, input real planted);
    offset = planted;
    start(300.0);
    #(drop_ns);
    en = 1'b0;
    #(TOLERANCE);
    expect_off($sformatf("%0.1f us after EN", drop_ns / 1000.0));
    #(5_000.0);
    expect_off("with EN held low");
    calibrate(planted, 1300.0);
  endtask

  initial begin
    real planted;
    real phase_ns;

    #(3_000.0);
    expect_off("at power-up");

    // both signs at a quarter and one step
    calibrate(0.25, 500.0);
    calibrate(-0.25, 700.0);
    calibrate(1.0, 1100.0);
    calibrate(-1.0, 1900.0);

    // the whole span and beyond
    phase_ns = 50.0;
    for (planted = -17.0; planted <= 17.0; planted = planted + 0.35) begin
      calibrate(planted, phase_ns);
      phase_ns = phase_ns + 370.0;
      if (phase_ns >= PERIOD_NS) phase_ns = phase_ns - PERIOD_NS + 10.0;
    end

    // EN drops mid-search (crst high and low) and mid-ramp
    drop(18_000.0, 3.3);
    drop(25_000.0, -4.6);
    drop(90_000.0, 7.1);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
