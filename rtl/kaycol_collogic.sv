// KAYCOL column logic

module kaycol_collogic (
  input  logic        clk,
  input  logic        cclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        q,
  input  logic        run,
  input  logic        up,
  input  logic        cmp,
  output logic [7:1]  seg,
  output logic [2:0]  bin,
  output logic        cal,
  output logic        done,
  output logic [10:0] data
);

  kaycol_trimlogic trimlogic (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .cmp   (q),
    .seg   (seg),
    .bin   (bin),
    .cal   (cal),
    .done  (done)
  );

  kaycol_count count (
    .cclk  (cclk),
    .rst_n (rst_n),
    .run   (run),
    .up    (up),
    .cmp   (cmp),
    .data  (data)
  );

endmodule
