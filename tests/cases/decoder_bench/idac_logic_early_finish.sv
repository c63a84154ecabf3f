module idac_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        lfp,
  output logic [18:0] on,
  output logic        lfp_on
);

  assign on = '0;
  assign lfp_on = 1'b0;

  initial #100 $finish;

endmodule
