module idac_decoder (
  input  logic [7:0]  code,
  input  logic        lfp,
  output logic [18:0] on,
  output logic        lfp_on
);

  // thermometer segments
  for (genvar k = 0; k < 15; k++) begin : segment
    assign on[4 + k] = code[7:4] > k;
  end

  // binary bits
  // the delay buffers are kit cells instantiated by name because yosys removes
  // a behavioural buffer. three in series come close to the segment logic.
  for (genvar i = 0; i < 4; i++) begin : binary
    logic [1:0] delayed;
    sg13g2_buf_1 delay0 (.A(code[i]), .X(delayed[0]));
    sg13g2_buf_1 delay1 (.A(delayed[0]), .X(delayed[1]));
    sg13g2_buf_1 drive (.A(delayed[1]), .X(on[i]));
  end

  // range
  assign lfp_on = lfp;

endmodule
