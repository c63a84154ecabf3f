module idac_decoder_tb;

  logic [7:0] code;
  logic lfp;
  logic [18:0] on;
  logic lfp_on;
  logic [19:0] expected;
  int failures = 0;
  int unknowns = 0;

  idac_decoder dut (.code(code), .lfp(lfp), .on(on), .lfp_on(lfp_on));

  initial begin
    for (int range = 0; range < 2; range++)
      for (int value = 0; value < 256; value++) begin
        code = value[7:0];
        lfp = range[0];
        #1;
        expected = {lfp, 15'((1 << code[7:4]) - 1), code[3:0]};
        if ($isunknown({lfp_on, on}))
          unknowns++;
        if ({lfp_on, on} !== expected) begin
          failures++;
          $display("code %0d lfp %b: lfp_on %b on %b, expected %b", code, lfp, lfp_on, on, expected);
        end
      end

    $display("checked 256 codes in both ranges, %0d failures, %0d unknown", failures, unknowns);
    if (failures != 0 || unknowns != 0)
      $fatal(1, "decoder mismatch");
    $finish;
  end

endmodule
