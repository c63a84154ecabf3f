module idac_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  output logic [18:0] on
);

  assign on = '0;

  initial #100 $finish;

endmodule
