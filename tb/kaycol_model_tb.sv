// KAYCOL model readout bench

`timescale 1ns / 1ps

module kaycol_model_tb;

  logic       srst = 1'b1;
  logic       cal = 1'b0;
  logic       clk = 1'b0;
  logic [7:1] seg = 7'b0001111;
  logic [2:0] bin = 3'b000;
  real        vcol = 0.0;
  real        vos_sample = 0.0;
  real        out;
  logic       q;

  kaycol_model model (
    .srst       (srst),
    .cal        (cal),
    .seg        (seg),
    .bin        (bin),
    .clk        (clk),
    .vcol       (vcol),
    .vos_sample (vos_sample),
    .out        (out),
    .q          (q)
  );

  // Read out one column step at code 0
  task automatic readout(input string tag, input real vreset, input real vsignal);
    real out_reset;
    srst = 1'b1;
    vcol = vreset;
    #1000;
    srst = 1'b0;
    #100;
    out_reset = out;
    vcol = vsignal;
    #1000;
    $display("%s %.9e %.9e %.9e %.9e", tag, vreset, vsignal, out_reset, out);
  endtask

  initial begin
    string path;
    int    fd;
    real   vreset;
    real   vsignal;
    int    count;

    wait (model.loaded);
    if (!$value$plusargs("readouts=%s", path))
      $fatal(1, "kaycol_model_tb: no +readouts=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "kaycol_model_tb: cannot open %s", path);

    // Replay the transistor readouts
    count = 0;
    while ($fscanf(fd, "%f %f", vreset, vsignal) == 2) begin
      readout("readout", vreset, vsignal);
      count++;
    end
    $fclose(fd);
    if (count == 0)
      $fatal(1, "kaycol_model_tb: no readouts in %s", path);

    // Sweep a 0.8 V output span from the first reset level
    fd = $fopen(path, "r");
    void'($fscanf(fd, "%f %f", vreset, vsignal));
    $fclose(fd);
    for (int i = 0; i <= 40; i++)
      readout("span", vreset, vreset - 0.2 * i / 40.0);
    $display("done %0d", count);
    $finish;
  end

endmodule
