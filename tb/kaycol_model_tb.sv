// KAYCOL model readout bench

`timescale 1ns / 1ps

module kaycol_model_tb;

  logic       srst = 1'b1;
  logic       cal = 1'b0;
  logic       clk = 1'b0;
  logic       gain = 1'b0;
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
    .gain       (gain),
    .vcol       (vcol),
    .vos_sample (vos_sample),
    .out        (out),
    .q          (q)
  );

  // Read out one column step at code 0, with GAIN set in the reset phase
  //   Readouts follow a line naming their gain setting; span lines are at a gain of 4.
  task automatic readout(input string tag, input logic setting, input real vreset, input real vsignal);
    real out_reset;
    srst = 1'b1;
    gain = setting;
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
    string line;
    string extra;
    int    fd;
    int    setting;
    real   vreset;
    real   vsignal;
    real   first_reset;
    int    count;

    wait (model.loaded);
    if (!$value$plusargs("readouts=%s", path))
      $fatal(1, "kaycol_model_tb: no +readouts=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "kaycol_model_tb: cannot open %s", path);

    // Replay the transistor readouts: reset level, signal level and gain setting a line
    count = 0;
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "%s", extra) != 1) continue;
      if ($sscanf(line, "%f %f %d %s", vreset, vsignal, setting, extra) != 3 || (setting != 0 && setting != 1))
        $fatal(1, "kaycol_model_tb: cannot read a line of %s: %0s", path, line);
      if (count == 0) first_reset = vreset;
      $display("gain %0d", setting);
      readout("readout", setting[0], vreset, vsignal);
      count++;
    end
    $fclose(fd);
    if (count == 0)
      $fatal(1, "kaycol_model_tb: no readouts in %s", path);

    // Sweep a 0.8 V output span at a gain of 4 from the first reset level
    for (int i = 0; i <= 40; i++)
      readout("span", 1'b0, first_reset, first_reset - 0.2 * i / 40.0);
    $display("done %0d", count);
    $finish;
  end

endmodule
