// Interface contract: OVT may reflect the old TSEL for up to 16.5 clock cycles
// after a TSEL change, and CLK may stop only while rst_n is low.
//
// Nine flip-flops. The first synchroniser stage is release_meta; the second is
// state[0], which only ever samples release_meta while the state is idle, so
// exactly one flop sees the asynchronous release and one more sees its output.
// State codes {reset, sample, state[2:0]}:
//   idle 0_0_000, armed 0_0_001, cycle 0 after armed 1_0_001,
//   cycles 1..6 0_0_010..111, cycle 7 0_1_000, cycle 0 after cycle 7 1_0_000.
// The two cycle 0 codes tell the first period from a complete one.
module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic tsel,
  input  logic cmp,
  output logic reset,
  output logic sample,
  output logic tsel_q,
  output logic ovt,
  output logic valid
);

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

  // cycle 0 entered from cycle 7
  assign period_done = reset && !state[0];

  // release synchroniser, first stage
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

  // temperature select, held for a whole period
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
