module idac_register (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [18:0] d,
  input  logic        lfp,
  output logic [18:0] on,
  output logic        lfp_on
);

  // reset taken only at a clk edge
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      on     <= '0;
      lfp_on <= 1'b0;
    end else begin
      on     <= d;
      lfp_on <= lfp;
    end
  end

endmodule
