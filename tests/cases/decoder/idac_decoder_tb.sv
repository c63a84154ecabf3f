module idac_decoder_tb;

  logic [7:0] code;
  logic [18:0] on;
  logic [18:0] expected;
  int failures = 0;
  int unknowns = 0;

  idac_decoder dut (.code(code), .on(on));

  initial begin
    for (int value = 0; value < 256; value++) begin
      code = value[7:0];
      #1;
      expected = {15'((1 << code[7:4]) - 1), code[3:0]};
      if ($isunknown(on))
        unknowns++;
      if (on !== expected) begin
        failures++;
        $display("code %0d: on %b, expected %b", code, on, expected);
      end
    end

    $display("checked 256 codes, %0d failures, %0d unknown", failures, unknowns);
    if (failures != 0 || unknowns != 0)
      $fatal(1, "decoder mismatch");
    $finish;
  end

endmodule
