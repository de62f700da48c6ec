// KAYCOL conversion counter for co-simulation

`timescale 1ns / 1ps

module kaycol_count_cosim (
  input  logic [4:0]  din,
  output logic [10:0] dout
);

  logic cclk;

  kaycol_cclk clock (
    .enable (din[0]),
    .cclk   (cclk)
  );

  kaycol_count count (
    .cclk  (cclk),
    .rst_n (din[1]),
    .run   (din[2]),
    .up    (din[3]),
    .cmp   (din[4]),
    .data  (dout)
  );

endmodule
