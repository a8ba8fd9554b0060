`timescale 1ns / 1ps

module seq_tb;

  localparam realtime PERIOD = 30517.578;
  localparam realtime HALF = PERIOD / 2.0;
  localparam realtime SETTLE = 5.0;
  localparam realtime TOLERANCE = 2.0;
  // the model's sampled trip against its own static estimate, and the ramp
  localparam real TRIP_MARGIN = 1.0;
  localparam real RAMP_PER_CYCLE = 0.0625;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic tsel = 1'b0;
  wire  cmp;
  real  temp_c = 27.0;
  real  vdd = 1.8;
  real  trip_c;
  wire  reset, sample, clear, tsel_q, ovt, valid;

  integer failures = 0;
  integer periods_checked = 0;
  integer unknown_outputs = 0;
  integer ovt_checked = 0;
  integer ovt_rises = 0;
  integer ovt_falls = 0;
  bit     verbose = 1'b0;

  seq dut (
    .clk(clk), .rst_n(rst_n), .tsel(tsel), .cmp(cmp),
    .reset(reset), .sample(sample), .clear(clear), .tsel_q(tsel_q), .ovt(ovt),
    .valid(valid)
  );

  // the front end's real-number model closes the loop through cmp
  spelter_front_model front (
    .reset(reset), .sample(sample), .clear(clear), .tsel_q(tsel_q),
    .temp_c(temp_c), .vdd(vdd), .cmp(cmp), .vb(), .vh(), .idd(), .trip_c(trip_c)
  );

  always #(HALF) clk = ~clk;

  // reference state, independent of the design
  bit      released = 1'b0;
  bit      started = 1'b0;
  bit      period_ok = 1'b0;
  integer  cycle = 0;
  integer  loads = 0;
  realtime released_at = 0.0;
  realtime last_rise = -1.0e9;
  realtime last_fall = -1.0e9;
  realtime first_reset_at = 0.0;
  realtime reset_rose_at = 0.0;
  realtime reset_fell_at = 0.0;
  realtime sample_rose_at = 0.0;
  logic    tsel_at_rise = 1'b0;
  logic    tsel_period = 1'b0;
  logic    tsel_previous_period = 1'b0;
  logic    expected_ovt = 1'b0;
  bit      tsel_pending = 1'b0;
  realtime tsel_changed_at = 0.0;
  realtime tsel_latency_max = 0.0;

  task automatic fail(input string message);
    failures = failures + 1;
    period_ok = 1'b0;
    if (failures <= 20)
      $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // reduction xor, because $isunknown on a concatenation misreads in iverilog 13
  task automatic count_unknown();
    if ((^{reset, sample, clear, tsel_q, ovt, valid}) === 1'bx)
      unknown_outputs = unknown_outputs + 1;
  endtask

  task automatic check_cleared(input string where);
    count_unknown();
    if ({reset, sample, clear, tsel_q, ovt, valid} !== 6'b000000)
      fail($sformatf("%s: outputs %b, expected all 0", where,
                     {reset, sample, clear, tsel_q, ovt, valid}));
  endtask

  // cycle bookkeeping
  always @(posedge clk) begin
    last_rise = $realtime;
    tsel_at_rise = tsel;
    if (started)
      cycle = (cycle + 1) % 8;
  end

  always @(negedge clk)
    last_fall = $realtime;

  // mid-cycle check, a quarter period after each rising edge
  always @(posedge clk) begin
    #(PERIOD / 4.0);
    if (rst_n === 1'b0)
      check_cleared("clock running under rst_n");
    else if (released)
      check_cycle();
  end

  task automatic check_cycle();
    realtime latency;
    count_unknown();
    if (!started) begin
      if (sample !== 1'b0) fail("sample before the first reset");
      if (clear !== 1'b0) fail("clear before the first reset");
      if (ovt !== 1'b0 || valid !== 1'b0) fail("ovt or valid before the first reset");
      if (reset === 1'b1) begin
        started = 1'b1;
        cycle = 0;
        period_ok = 1'b1;
        first_reset_at = last_rise;
        latency = last_rise - released_at;
        if (latency < 2.0 * PERIOD - TOLERANCE || latency > 3.0 * PERIOD + TOLERANCE)
          fail($sformatf("first reset %0.3f cycles after release", latency / PERIOD));
      end
    end
    if (started) begin
      if (cycle == 0) begin
        tsel_previous_period = tsel_period;
        tsel_period = tsel_at_rise;
      end
      if (reset !== (cycle == 0)) fail($sformatf("reset %b in cycle %0d", reset, cycle));
      if (sample !== (cycle == 7)) fail($sformatf("sample %b in cycle %0d", sample, cycle));
      if (clear !== (cycle >= 1 && cycle <= 6))
        fail($sformatf("clear %b in cycle %0d", clear, cycle));
      if (tsel_q !== tsel_period)
        fail($sformatf("tsel_q %b in cycle %0d, loaded %b", tsel_q, cycle, tsel_period));
      if (valid !== (loads >= 2)) fail($sformatf("valid %b after %0d loads", valid, loads));
      if (valid === 1'b1 && ovt !== expected_ovt) fail("ovt lost its load");
      if (cycle == 7) begin
        if (period_ok) periods_checked = periods_checked + 1;
        period_ok = 1'b1;
      end
    end
  endtask

  // temperature and trip as the sample closes, for the next load
  real sampled_temp = 27.0;
  real sampled_trip = 100.0;
  always @(negedge sample) begin
    sampled_temp = temp_c;
    sampled_trip = trip_c;
  end

  task automatic check_against_trip();
    if (sampled_temp < sampled_trip - TRIP_MARGIN) begin
      ovt_checked = ovt_checked + 1;
      if (ovt !== 1'b0)
        fail($sformatf("ovt %b at %0.2f C, below the model's trip %0.2f C", ovt,
                       sampled_temp, sampled_trip));
    end else if (sampled_temp > sampled_trip + TRIP_MARGIN) begin
      ovt_checked = ovt_checked + 1;
      if (ovt !== 1'b1)
        fail($sformatf("ovt %b at %0.2f C, above the model's trip %0.2f C", ovt,
                       sampled_temp, sampled_trip));
    end
  endtask

  always @(posedge ovt) if (valid === 1'b1) ovt_rises = ovt_rises + 1;
  always @(negedge ovt) if (valid === 1'b1) ovt_falls = ovt_falls + 1;

  // comparator load, falling edge in cycle 0
  always @(negedge clk) begin
    logic loaded;
    if (rst_n === 1'b1 && started && cycle == 0) begin
      loads = loads + 1;
      loaded = cmp;
      #(SETTLE);
      if (loads >= 2) begin
        expected_ovt = loaded;
        if (valid !== 1'b1) fail("valid low after a complete period");
        if (ovt !== loaded) fail($sformatf("ovt %b, cmp at the load %b", ovt, loaded));
        if (!tsel_pending) check_against_trip();
        if (loads == 2 && ($realtime - SETTLE - first_reset_at - 8.5 * PERIOD > TOLERANCE ||
                           $realtime - SETTLE - first_reset_at - 8.5 * PERIOD < -TOLERANCE))
          fail("first valid load not 8.5 cycles after the first reset");
        if (tsel_pending && tsel_previous_period === tsel) begin
          tsel_pending = 1'b0;
          if ($realtime - SETTLE - tsel_changed_at > tsel_latency_max)
            tsel_latency_max = $realtime - SETTLE - tsel_changed_at;
          if ($realtime - SETTLE - tsel_changed_at > 16.5 * PERIOD + TOLERANCE)
            fail($sformatf("tsel change reached ovt after %0.3f cycles",
                           ($realtime - SETTLE - tsel_changed_at) / PERIOD));
        end
      end else if (valid !== 1'b0 || ovt !== 1'b0)
        fail("load in the first cycle 0");
    end
  end

  // outputs move only just after their clock edge
  always @(reset or sample or clear or tsel_q)
    if (rst_n === 1'b1 && $realtime - last_rise > SETTLE)
      fail("reset, sample, clear or tsel_q moved away from a rising edge");

  always @(ovt or valid)
    if (rst_n === 1'b1 && $realtime - last_fall > SETTLE)
      fail("ovt or valid moved away from a falling edge");

  always @(ovt or valid) begin
    #0.1;
    if (ovt === 1'b1 && valid !== 1'b1) fail("ovt high while valid low");
  end

  always @(reset or sample or clear) begin
    #0.1;
    if (reset === 1'b1 && sample === 1'b1) fail("reset and sample overlap");
    if (clear === 1'b1 && (reset === 1'b1 || sample === 1'b1))
      fail("clear overlaps reset or sample");
  end

  // tsel_q loads only at the edge that starts cycle 0
  always @(tsel_q) begin
    #(SETTLE);
    if (rst_n === 1'b1 && reset !== 1'b1) fail("tsel_q changed outside a cycle 0 edge");
  end

  // widths and order
  always @(posedge reset) reset_rose_at = $realtime;
  always @(posedge sample) begin
    sample_rose_at = $realtime;
    if (rst_n === 1'b1 && started &&
        ($realtime - reset_fell_at > 6.0 * PERIOD + TOLERANCE ||
         $realtime - reset_fell_at < 6.0 * PERIOD - TOLERANCE))
      fail("sample not 6 cycles after reset");
  end
  always @(negedge reset) begin
    reset_fell_at = $realtime;
    if (rst_n === 1'b1 &&
        ($realtime - reset_rose_at > PERIOD + TOLERANCE || $realtime - reset_rose_at < PERIOD - TOLERANCE))
      fail($sformatf("reset width %0.3f cycles", ($realtime - reset_rose_at) / PERIOD));
  end
  always @(negedge sample)
    if (rst_n === 1'b1 &&
        ($realtime - sample_rose_at > PERIOD + TOLERANCE || $realtime - sample_rose_at < PERIOD - TOLERANCE))
      fail($sformatf("sample width %0.3f cycles", ($realtime - sample_rose_at) / PERIOD));


  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    released = 1'b0;
    started = 1'b0;
    tsel_pending = 1'b0;
    #(SETTLE);
    check_cleared(where);
  endtask

  task automatic release_reset(input realtime phase, input logic tsel_value);
    tsel = tsel_value;
    repeat (3) @(posedge clk);
    #(phase);
    rst_n = 1'b1;
    released = 1'b1;
    released_at = $realtime;
    loads = 0;
    expected_ovt = 1'b0;
  endtask

  task automatic wait_cycle(input integer target);
    do begin
      @(posedge clk);
      #(PERIOD / 3.0);
    end while (!(started && cycle == target));
  endtask

  task automatic toggle_tsel();
    tsel = ~tsel;
    tsel_changed_at = $realtime;
    tsel_pending = 1'b1;
  endtask

  // temperature ramp, a step each clock cycle
  task automatic ramp(input real target);
    while ((target > temp_c + RAMP_PER_CYCLE / 2.0) || (target < temp_c - RAMP_PER_CYCLE / 2.0)) begin
      @(posedge clk);
      temp_c = target > temp_c ? temp_c + RAMP_PER_CYCLE : temp_c - RAMP_PER_CYCLE;
    end
  endtask

  initial begin
    if ($test$plusargs("verbose")) verbose = 1'b1;
    #100.0;
    assert_reset("power-up");

    // release at each eighth of the clock period, 0 being inside the rising edge
    for (int phase = 0; phase < 8; phase++) begin
      release_reset(phase * PERIOD / 8.0, phase % 2);
      repeat (3 * 8 + 3) @(posedge clk);
      wait_cycle(phase);
      assert_reset($sformatf("rst_n asserted in cycle %0d", phase));
      if (tsel_pending) fail("tsel change never reached ovt");
    end

    // release just after the edge, inside the cells' delay
    release_reset(0.5, 1'b1);
    repeat (3 * 8 + 3) @(posedge clk);
    wait_cycle(0);
    #(PERIOD / 2.0);
    assert_reset("rst_n asserted after the cycle 0 load");

    // tsel changed in each cycle of the period
    release_reset(PERIOD / 3.0, 1'b0);
    repeat (2 * 8 + 3) @(posedge clk);
    for (int target = 0; target < 8; target++) begin
      wait_cycle(target);
      toggle_tsel();
      repeat (3 * 8) @(posedge clk);
      if (tsel_pending) fail($sformatf("tsel change in cycle %0d never reached ovt", target));
    end
    assert_reset("after the tsel changes");

    // ramp across both trips, tsel changed between them both ways
    temp_c = 60.0;
    release_reset(PERIOD / 5.0, 1'b0);
    ramp(90.0);
    toggle_tsel();
    ramp(115.0);
    ramp(85.0);
    toggle_tsel();
    ramp(60.0);
    repeat (3 * 8) @(posedge clk);
    if (ovt_rises < 2 || ovt_falls < 2)
      fail($sformatf("the ramp gave %0d rises and %0d falls of ovt, 2 of each expected",
                     ovt_rises, ovt_falls));
    assert_reset("end of run");
    repeat (2) @(posedge clk);
    #(PERIOD / 2.0);

    if (verbose)
      $display("tsel_latency_max_cycles = %0.3f", tsel_latency_max / PERIOD);
    $display("ovt_checked = %0d", ovt_checked);
    $display("ovt_rises = %0d", ovt_rises);
    $display("ovt_falls = %0d", ovt_falls);
    $display("failures = %0d", failures);
    $display("periods_checked = %0d", periods_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
