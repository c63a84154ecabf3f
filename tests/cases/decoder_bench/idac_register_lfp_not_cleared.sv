module idac_register (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [18:0] d,
  input  logic        lfp,
  output logic [18:0] on,
  output logic        lfp_on
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) on <= '0;
    else        on <= d;
  end

  // range flop left out of the reset
  always_ff @(posedge clk)
    lfp_on <= lfp;

endmodule
