// KAYCOL trim logic for co-simulation

`timescale 1ns / 1ps

module kaycol_trimlogic_cosim (
  input  logic [3:0]  din,
  output logic [11:0] dout
);

  kaycol_trimlogic trimlogic (
    .clk   (din[0]),
    .rst_n (din[1]),
    .start (din[2]),
    .cmp   (din[3]),
    .seg   (dout[6:0]),
    .bin   (dout[9:7]),
    .cal   (dout[10]),
    .done  (dout[11])
  );

endmodule
