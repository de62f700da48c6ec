// KAYCOL column logic for co-simulation

`timescale 1ns / 1ps

module kaycol_collogic_cosim (
  input  logic [7:0]  din,
  output logic [22:0] dout
);

  logic cclk;

  kaycol_cclk clock (
    .enable (din[1]),
    .cclk   (cclk)
  );

  kaycol_collogic collogic (
    .clk   (din[0]),
    .cclk  (cclk),
    .rst_n (din[2]),
    .start (din[3]),
    .q     (din[4]),
    .run   (din[5]),
    .up    (din[6]),
    .cmp   (din[7]),
    .seg   (dout[6:0]),
    .bin   (dout[9:7]),
    .cal   (dout[10]),
    .done  (dout[11]),
    .data  (dout[22:12])
  );

endmodule
