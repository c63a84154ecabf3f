module idac_register (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [18:0] d,
  output logic [18:0] on
);

  // reset taken only at a clk edge
  always_ff @(posedge clk) begin
    if (!rst_n) on <= '0;
    else        on <= d;
  end

endmodule
