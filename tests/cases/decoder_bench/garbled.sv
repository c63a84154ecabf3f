module idac_logic (
  input  logic clk,
  output logic [18:0] on
  assign on = ;
endmodule
