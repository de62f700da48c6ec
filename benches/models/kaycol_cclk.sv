// KAYCOL conversion clock for co-simulation

`timescale 1ns / 1ps

module kaycol_cclk (
  input  logic enable,
  output logic cclk
);

  initial cclk = 1'b0;

  // Make CCLK while its enable is high
  // The analog side carries only the enable, because every analog clock edge would force short
  // time steps on the whole netlist. Edges rise at 10 ns * n + 5 ns of simulation time, and the
  // loop ends at the first rising instant after the enable falls, so nothing stays scheduled
  // between the windows.
  always @(posedge enable) begin
    while (enable === 1'b1) begin
      #($floor(($realtime - 5.0) / 10.0 + 1.0) * 10.0 + 5.0 - $realtime);
      if (enable === 1'b1) begin
        cclk = 1'b1;
        #5;
        cclk = 1'b0;
      end
    end
  end

endmodule
