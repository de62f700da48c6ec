// KAYCOL trim decoder

module kaycol_trimdec (
  input  logic [5:0] code,
  output logic [7:1] seg,
  output logic [2:0] bin
);

  logic [2:0] upper;

  // Split the offset-binary level c = k + 32
  assign upper = {~code[5], code[4:3]};
  assign bin   = code[2:0];

  // Decode the upper bits to a thermometer
  always_comb begin
    for (int i = 1; i <= 7; i++)
      seg[i] = (upper >= 3'(i));
  end

endmodule
