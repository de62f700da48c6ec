// KAYCOL model conversion bench

`timescale 1ns / 1ps

module kaycol_conv_tb;

  // Ramp of the conversion row: 1.1 V over 1,024 counts of 10 ns, 20 counts of clipping ahead of each ramp
  localparam real COUNT_V = 1.1 / 1024.0;
  localparam real COUNT_NS = 10.0;
  localparam real CLIP_COUNTS = 20.0;
  // CCLK rises 5 ns past each 10 ns boundary, and the ramps start on a boundary
  localparam real EDGE_NS = 5.0;

  logic       srst = 1'b1;
  logic       cal = 1'b0;
  logic       clk = 1'b0;
  logic       gain = 1'b0;
  logic [7:1] seg = 7'b0001111;
  logic [2:0] bin = 3'b000;
  real        vcol = 1.7;
  real        vos_sample = 0.0;
  real        out;
  logic       q;
  logic       az = 1'b1;
  real        ramp = 1.25;
  logic       cmp;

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

  kaycol_sscomp_model comparator (
    .az    (az),
    .vout  (out),
    .vramp (ramp),
    .cmp   (cmp)
  );

  // Time from a ramp's start to CMP, for an OUT step against its auto-zero level
  function automatic real trip_ns(input real step);
    return (CLIP_COUNTS + step / COUNT_V) * COUNT_NS + comparator.delay_at(step);
  endfunction

  // CCLK edges that the counter sees before CMP
  function automatic int edges(input real t);
    return (t < EDGE_NS) ? 0 : $rtoi($floor((t - EDGE_NS) / COUNT_NS)) + 1;
  endfunction

  // OUT step where the trip meets a given time, by bisection on the rising trip time
  function automatic real step_at(input real t);
    real low;
    real high;
    real middle;
    low = -0.2;
    high = 1.3;
    for (int n = 0; n < 50; n++) begin
      middle = 0.5 * (low + high);
      if (trip_ns(middle) > t) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  initial begin
    string path;
    string line;
    string extra;
    int    fd;
    real   step;
    real   out0;
    real   level;
    real   fine;
    int    first;
    int    last;
    real   lsb;
    real   width;
    real   dnl;
    real   inl;
    real   transition [0:2047];

    wait (model.loaded && comparator.loaded);
    #1000;
    out0 = out;

    // Convert the transistor bench's column steps: fine result and counter result
    if (!$value$plusargs("conversions=%s", path))
      $fatal(1, "kaycol_conv_tb: no +conversions=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "kaycol_conv_tb: cannot open %s", path);
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "%s", extra) != 1) continue;
      if ($sscanf(line, "%f %s", step, extra) != 1)
        $fatal(1, "kaycol_conv_tb: cannot read a line of %s: %0s", path, line);
      srst = 1'b0;
      #100;
      level = model.amplify(out0, step);
      fine = (trip_ns(level - out0) - trip_ns(0.0)) / COUNT_NS;
      $display("conversion %.9e %.9e %.6f %0d", step, level - out0, fine,
               edges(trip_ns(level - out0)) - edges(trip_ns(0.0)));
      srst = 1'b1;
      #1000;
    end
    $fclose(fd);

    // Transitions over every code of a 1.0 V OUT span, as column steps
    first = edges(trip_ns(0.0));
    last = edges(trip_ns(1.0));
    if (last - first < 900 || last - first > 2047)
      $fatal(1, "kaycol_conv_tb: %0d codes over the span", last - first);
    srst = 1'b0;
    #100;
    for (int n = first; n <= last; n++)
      transition[n - first] = model.column_step(out0, out0 + step_at(EDGE_NS + COUNT_NS * (n - 1)));

    // Keep the transfer for the datasheet: code against the column step where it begins
    fd = $fopen("conv_transfer.txt", "w");
    if (fd == 0)
      $fatal(1, "kaycol_conv_tb: cannot write conv_transfer.txt");
    for (int n = 0; n <= last - first; n++)
      $fdisplay(fd, "%0d %.9e", n, transition[n]);
    $fclose(fd);

    // End-point line, DNL and INL in counts
    lsb = (transition[last - first] - transition[0]) / (last - first);
    dnl = 0.0;
    inl = 0.0;
    for (int n = 0; n <= last - first; n++) begin
      if (n < last - first) begin
        width = (transition[n + 1] - transition[n]) / lsb - 1.0;
        if (width > dnl || -width > dnl) dnl = (width < 0.0) ? -width : width;
      end
      width = (transition[n] - transition[0]) / lsb - n;
      if (width > inl || -width > inl) inl = (width < 0.0) ? -width : width;
    end
    $display("codes %0d", last - first);
    $display("lsb_uv %.4f", 1e6 * lsb);
    $display("adc_dnl %.5f", dnl);
    $display("adc_inl %.5f", inl);
    $finish;
  end

endmodule
