// KAYCOL trim logic

module kaycol_trimlogic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic [7:1] seg,
  output logic [2:0] bin,
  output logic       cal,
  output logic       done
);

  logic [5:0] code;

  kaycol_sar sar (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .cmp   (cmp),
    .code  (code),
    .cal   (cal),
    .done  (done)
  );

  kaycol_trimdec trimdec (
    .code (code),
    .seg  (seg),
    .bin  (bin)
  );

endmodule
