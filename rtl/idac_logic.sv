module idac_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        lfp,
  output logic [18:0] on,
  output logic        lfp_on
);

  logic [18:0] decoded;
  logic        range;

  idac_decoder decoder (.code(code), .lfp(lfp), .on(decoded), .lfp_on(range));
  idac_register register (.clk(clk), .rst_n(rst_n), .d(decoded), .lfp(range), .on(on), .lfp_on(lfp_on));

endmodule
