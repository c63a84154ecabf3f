module idac_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  output logic [18:0] on
);

  logic [18:0] decoded;

  idac_decoder decoder (.code(code), .on(decoded));
  idac_register register (.clk(clk), .rst_n(rst_n), .d(decoded), .on(on));

endmodule
