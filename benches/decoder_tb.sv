`timescale 1ns / 1ps

// icarus cannot pass a string parameter on to the model's, so the file is a macro
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "benches/model_nominal.params"
`endif

module decoder_tb;

  // the nominal parameter file gives every unit 100 nA at vref and 1 pS
  localparam real LSB = 100e-9;
  localparam real ZERO_CURRENT = 0.0;
  localparam real TOLERANCE = 0.01 * LSB;
  localparam real VOUT = 0.5;

  // one write takes a 20 ns clk period, the code leads the rising edge by 10 ns
  localparam time SETUP = 10;
  localparam time SETTLE = 5;
  localparam time PERIOD = 20;
  localparam int SHOWN = 20;

  logic clk;
  logic rst_n;
  logic [7:0] code;
  logic [18:0] on;
  real vout = VOUT;
  real iout;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int order [256];
  int reset_codes [8] = '{255, 128, 127, 240, 15, 90, 165, 1};
  int seed = 17;

  idac_logic dut (.clk(clk), .rst_n(rst_n), .code(code), .on(on));
  idac_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (.on(on), .vout(vout), .iout(iout));

  function automatic logic [18:0] pattern(int value);
    logic [3:0] segments = value[7:4];
    return {15'((1 << segments) - 1), value[3:0]};
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  task automatic fail(string what, string detail);
    failures++;
    if (failures <= SHOWN) $display("decoder_tb: %0t %s: %s", $realtime, what, detail);
  endtask

  // every line and the current against the code that should be loaded
  task automatic check(string what, int value);
    logic [18:0] expected = pattern(value);
    real current = ZERO_CURRENT + value * LSB;

    for (int line = 0; line < 19; line++)
      if ($isunknown(on[line])) unknown_outputs++;
    if (iout != iout) unknown_outputs++;

    checks += 2;
    if (on !== expected)
      fail(what, $sformatf("on %b, expected %b", on, expected));
    if (!(magnitude(iout - current) <= TOLERANCE))
      fail(what, $sformatf("iout %g A, expected %g A", iout, current));
  endtask

  task automatic write(int value);
    code = value[7:0];
    #SETUP clk = 1;
    #SETTLE check($sformatf("write %0d", value), value);
    #(PERIOD - SETUP - SETTLE) clk = 0;
  endtask

  // code pins moving with no clk edge
  task automatic disturb(int value);
    code = ~value[7:0];
    #SETTLE check($sformatf("code %0d held against its complement", value), value);
    code = value[7:0] ^ 8'h10;
    #SETTLE check($sformatf("code %0d held against a one-segment step", value), value);
  endtask

  task automatic release_reset(string what);
    rst_n = 1;
    #SETTLE check($sformatf("%s, released", what), 0);
    #SETTLE;
  endtask

  // reset asserted 7 ns into the clk pulse that loaded the code
  task automatic reset_with_clk_high(int value);
    string what = $sformatf("reset in code %0d, clk high", value);
    code = value[7:0];
    #SETUP clk = 1;
    #SETTLE check($sformatf("write %0d", value), value);
    #2 rst_n = 0;
    #1 check(what, 0);
    #2 clk = 0;
    #SETTLE check(what, 0);
    code = ~value[7:0];
    #SETTLE check(what, 0);
    release_reset(what);
  endtask

  // reset asserted between writes, while the code is held
  task automatic reset_with_clk_low(int value);
    string what = $sformatf("reset in code %0d, clk low", value);
    write(value);
    #7 rst_n = 0;
    #1 check(what, 0);
    code = ~value[7:0];
    #SETTLE check(what, 0);
    release_reset(what);
  endtask

  // nonblocking, so that the register sees the power-up edge of rst_n
  initial begin
    rst_n <= 0;
    clk <= 0;
    code <= 8'hff;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset from power-up
    #SETTLE check("power-up reset", 0);
    code = 8'h5a;
    #SETTLE check("power-up reset, code moved", 0);
    #SETTLE release_reset("power-up reset");
    code = 8'ha5;
    #SETTLE check("after release, before the first write", 0);
    code = 8'hff;
    #SETTLE check("after release, before the first write", 0);
    #SETTLE;

    // ascending codes
    for (int value = 0; value < 256; value++) write(value);

    // folded order, every step size from 255 down
    for (int index = 0; index < 128; index++) begin
      write(index);
      write(255 - index);
    end

    // shuffled order, each write held against moving code pins
    for (int index = 0; index < 256; index++) order[index] = index;
    for (int index = 255; index > 0; index--) begin
      int other;
      int kept;
      other = $unsigned($random(seed)) % (index + 1);
      kept = order[index];
      order[index] = order[other];
      order[other] = kept;
    end
    for (int index = 0; index < 256; index++) begin
      write(order[index]);
      disturb(order[index]);
    end

    // asynchronous reset in the middle of a code, then a write to recover
    foreach (reset_codes[index]) begin
      reset_with_clk_high(reset_codes[index]);
      write(reset_codes[index] ^ 8'h81);
      reset_with_clk_low(reset_codes[index]);
      write(reset_codes[index]);
    end

    $display("decoder: checks %0d failures %0d unknown_outputs %0d", checks, failures, unknown_outputs);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "decoder_tb: no end within 1 ms of simulated time");
  end

endmodule
