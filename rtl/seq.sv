module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic tsel,
  input  logic cmp,
  output logic reset,
  output logic sample,
  output logic clear,
  output logic tsel_q,
  output logic ovt,
  output logic valid
);

  // CLK may stop only while rst_n is low: a clock stopped in cycle 0 leaves
  // the reset pull-up of the core on.
  //
  // state codes, {reset, sample, state}:
  //   idle 0 0 000, armed 0 0 001, first cycle 0 1 0 001,
  //   cycles 1 to 6 0 0 010 to 111, cycle 7 0 1 000, later cycle 0 1 0 000
  logic       release_meta;
  logic [2:0] state;
  logic       idle;
  logic       armed;
  logic       start;
  logic       period_done;

  assign idle  = !reset && !sample && state == 3'b000;
  assign armed = !reset && !sample && state == 3'b001;

  // edge that begins a cycle 0
  assign start = armed || sample;

  // cycle 0 entered from cycle 7, the first one with a sample behind it
  assign period_done = reset && !state[0];

  // release synchroniser: release_meta, then state[0], which samples
  // release_meta only from idle, so no other flop sees the first stage
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_meta <= 1'b0;
    else        release_meta <= 1'b1;

  // counter and strobes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset  <= 1'b0;
      sample <= 1'b0;
      state  <= 3'b000;
    end else begin
      reset  <= start;
      sample <= state == 3'b111;
      if (reset)       state <= 3'b010;
      else if (sample) state <= 3'b000;
      else if (idle)   state <= {2'b00, release_meta};
      else if (armed)  state <= 3'b001;
      else             state <= state + 3'd1;
    end

  // held-voltage clear, cycles 1 to 6, after the ovt load and before the next
  // sample, so that the charge the hold capacitor shares with vb never depends
  // on the last decision. Decoded from two flip-flops: only the step from
  // cycle 2 to 3 (011 to 100) can glitch, and then low, which merely lets go
  // of the clear for a moment
  assign clear = state[2] | state[1];

  // temperature select, held for a whole period, so OVT may reflect the
  // old TSEL for up to 16.5 clock cycles after a change
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     tsel_q <= 1'b0;
    else if (start) tsel_q <= tsel;

  // comparator load half a cycle into cycle 0
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      ovt   <= 1'b0;
      valid <= 1'b0;
    end else if (period_done) begin
      ovt   <= cmp;
      valid <= 1'b1;
    end

endmodule
