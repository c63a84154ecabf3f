module idac_register (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [18:0] d,
  output logic [18:0] on
);

  // a cleared line steers its cell to the dump
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) on <= '0;
    else        on <= d;
  end

endmodule
