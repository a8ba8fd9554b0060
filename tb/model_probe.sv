`timescale 1ns / 1ps

// probe for the trip search: prints "load TIME_NS OVT VALID" a quarter cycle
// after each clk fall in cycle 0, then trip_c, and with +average=1 the mean
// supply current over the last period (idd_na); +trace=1 adds "sample TIME_NS
// VB" as each sample opens. RST_N is low from time 0 and released after 2.3
// cycles; with +late_reset=1 it is high from time 0, so the sequencer's
// outputs are unknown while the front end steps, and is asserted 1 us later
// for three cycles
module spelter_trip_probe;

  localparam real CYCLE_NS = 1.0e9 / 32768.0;
  localparam real LATE_RESET_NS = 1000.0;

  logic clk, rst_n, tsel;
  logic ovt, valid;
  real temp_c, vdd, trip_c, idd;
  real charge, start;
  int loads, seen, averaging, tracing, tsel_arg, late_reset;

  spelter_trip_model dut (
    .CLK(clk), .RST_N(rst_n), .TSEL(tsel), .OVT(ovt), .VALID(valid),
    .temp_c(temp_c), .vdd(vdd), .trip_c(trip_c), .idd(idd)
  );

`ifdef SPELTER_TRIP_CORNER
  `include "corner.svh"
`endif

  initial begin
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    if (!$value$plusargs("tsel=%d", tsel_arg)) tsel_arg = 0;
    if (!$value$plusargs("loads=%d", loads)) loads = 4;
    if (!$value$plusargs("average=%d", averaging)) averaging = 0;
    if (!$value$plusargs("trace=%d", tracing)) tracing = 0;
    if (!$value$plusargs("late_reset=%d", late_reset)) late_reset = 0;
    tsel = tsel_arg[0];
    clk = 1'b0;
    seen = 0;
    charge = 0.0;
    if (late_reset) begin
      rst_n = 1'b1;
      #(LATE_RESET_NS) rst_n = 1'b0;
      #(3.0 * CYCLE_NS) rst_n = 1'b1;
    end else begin
      rst_n = 1'b0;
      #(2.3 * CYCLE_NS) rst_n = 1'b1;
    end
  end

  always #(CYCLE_NS / 2.0) clk = ~clk;

  always @(posedge dut.sample)
    if (tracing) $display("sample %.1f %.6f", $realtime, dut.vb);

  // ovt loads on the clk fall inside cycle 0
  always @(negedge clk) begin
    if (dut.reset) begin
      #(CYCLE_NS / 4.0);
      $display("load %.1f %0d %0d", $realtime, ovt, valid);
      if (valid) seen = seen + 1;
      if (averaging && seen == loads - 1) begin
        charge = 0.0;
        start = $realtime;
      end
      if (seen == loads) begin
        $display("trip_c = %.4f", trip_c);
        if (averaging)
          $display("idd_na = %.4f", 1e9 * charge / ($realtime - start));
        $finish;
      end
    end
  end

  always #250 charge = charge + idd * 250.0;

endmodule
