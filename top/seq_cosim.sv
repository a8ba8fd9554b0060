`timescale 1ns / 1ps

module seq_cosim (
  input  logic [3:0] din,
  output logic [5:0] dout
);

  logic reset, sample, clear, tsel_q, ovt, valid;

  // an adc bridge passes an unknown level on each edge of a slow input, and
  // 0 to x then x to 1 would clock the flip-flops twice: unknown reads low
  seq logic_gates (
    .clk    (din[0] === 1'b1),
    .rst_n  (din[1] === 1'b1),
    .tsel   (din[2] === 1'b1),
    .cmp    (din[3] === 1'b1),
    .reset  (reset),
    .sample (sample),
    .clear  (clear),
    .tsel_q (tsel_q),
    .ovt    (ovt),
    .valid  (valid)
  );

  // flip-flops are unknown until rst_n has cleared them, and a dac bridge
  // would drive an unknown at mid-supply: drive those outputs low
  assign dout = {valid === 1'b1, ovt === 1'b1, tsel_q === 1'b1,
                 clear === 1'b1, sample === 1'b1, reset === 1'b1};

endmodule
