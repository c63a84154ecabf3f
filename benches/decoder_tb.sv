`timescale 1ns / 1ps

// icarus cannot pass a string parameter on to the model's, so the file is a macro
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "benches/model_nominal.params"
`endif

module decoder_tb;

  // the nominal parameter file gives every unit 100 nA at vref and 1 pS in the
  // action-potential range, and a tenth of both in the LFP range
  localparam bit AP = 0;
  localparam bit LFP = 1;
  localparam real AP_LSB = 100e-9;
  localparam real LFP_LSB = 10e-9;
  localparam real ZERO_CURRENT = 0.0;
  localparam real VOUT = 0.5;

  // one write takes a 20 ns clk period, the code leads the rising edge by 10 ns
  localparam time SETUP = 10;
  localparam time SETTLE = 5;
  localparam time PERIOD = 20;
  localparam int SHOWN = 20;

  logic clk;
  logic rst_n;
  logic [7:0] code;
  logic lfp;
  logic [18:0] on;
  logic lfp_on;
  real vout = VOUT;
  real iout;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int order [256];
  int reset_codes [8] = '{255, 128, 127, 240, 15, 90, 165, 1};
  int seed = 17;

  idac_logic dut (.clk(clk), .rst_n(rst_n), .code(code), .lfp(lfp), .on(on), .lfp_on(lfp_on));
  idac_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (.on(on), .lfp(lfp_on), .vout(vout), .iout(iout));

  function automatic logic [18:0] pattern(int value);
    logic [3:0] segments = value[7:4];
    return {15'((1 << segments) - 1), value[3:0]};
  endfunction

  function automatic real lsb(bit range);
    return range == LFP ? LFP_LSB : AP_LSB;
  endfunction

  function automatic string label(bit range);
    return range == LFP ? "lfp" : "ap";
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  task automatic fail(string what, string detail);
    failures++;
    if (failures <= SHOWN) $display("decoder_tb: %0t %s: %s", $realtime, what, detail);
  endtask

  // every line, the range and the current against the write that should be loaded
  task automatic check(string what, int value, bit range);
    logic [18:0] expected = pattern(value);
    real current = ZERO_CURRENT + value * lsb(range);

    for (int line = 0; line < 19; line++)
      if ($isunknown(on[line])) unknown_outputs++;
    if ($isunknown(lfp_on)) unknown_outputs++;
    if (iout != iout) unknown_outputs++;

    checks += 3;
    if (on !== expected)
      fail(what, $sformatf("on %b, expected %b", on, expected));
    if (lfp_on !== range)
      fail(what, $sformatf("lfp_on %b, expected %b", lfp_on, range));
    if (!(magnitude(iout - current) <= 0.01 * lsb(range)))
      fail(what, $sformatf("iout %g A, expected %g A", iout, current));
  endtask

  task automatic write(int value, bit range);
    code = value[7:0];
    lfp = range;
    #SETUP clk = 1;
    #SETTLE check($sformatf("write %0d %s", value, label(range)), value, range);
    #(PERIOD - SETUP - SETTLE) clk = 0;
  endtask

  // code and range pins moving with no clk edge
  task automatic disturb(int value, bit range);
    string what = $sformatf("code %0d %s held", value, label(range));
    code = ~value[7:0];
    lfp = ~range;
    #SETTLE check({what, " against its complement"}, value, range);
    code = value[7:0] ^ 8'h10;
    lfp = range;
    #SETTLE check({what, " against a one-segment step"}, value, range);
    code = value[7:0];
    lfp = ~range;
    #SETTLE check({what, " against the other range"}, value, range);
  endtask

  task automatic release_reset(string what);
    rst_n = 1;
    #SETTLE check($sformatf("%s, released", what), 0, AP);
    #SETTLE;
  endtask

  // reset asserted 7 ns into the clk pulse that loaded the code. the range pin
  // is then held high, so that a range flop missed by the reset shows
  task automatic reset_with_clk_high(int value, bit range);
    string what = $sformatf("reset in code %0d %s, clk high", value, label(range));
    code = value[7:0];
    lfp = range;
    #SETUP clk = 1;
    #SETTLE check($sformatf("write %0d %s", value, label(range)), value, range);
    #2 rst_n = 0;
    #1 check(what, 0, AP);
    #2 clk = 0;
    #SETTLE check(what, 0, AP);
    code = ~value[7:0];
    lfp = 1;
    #SETTLE check(what, 0, AP);
    release_reset(what);
  endtask

  // reset asserted between writes, while the code is held
  task automatic reset_with_clk_low(int value, bit range);
    string what = $sformatf("reset in code %0d %s, clk low", value, label(range));
    write(value, range);
    #7 rst_n = 0;
    #1 check(what, 0, AP);
    code = ~value[7:0];
    lfp = 1;
    #SETTLE check(what, 0, AP);
    release_reset(what);
  endtask

  task automatic shuffle();
    for (int index = 0; index < 256; index++) order[index] = index;
    for (int index = 255; index > 0; index--) begin
      int other;
      int kept;
      other = $unsigned($random(seed)) % (index + 1);
      kept = order[index];
      order[index] = order[other];
      order[other] = kept;
    end
  endtask

  // nonblocking, so that the register sees the power-up edge of rst_n
  initial begin
    rst_n <= 0;
    clk <= 0;
    code <= 8'hff;
    lfp <= 1;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset from power-up
    #SETTLE check("power-up reset", 0, AP);
    code = 8'h5a;
    lfp = 0;
    #SETTLE check("power-up reset, code moved", 0, AP);
    lfp = 1;
    #SETTLE release_reset("power-up reset");
    code = 8'ha5;
    #SETTLE check("after release, before the first write", 0, AP);
    code = 8'hff;
    #SETTLE check("after release, before the first write", 0, AP);
    #SETTLE;

    // ascending codes
    for (int value = 0; value < 256; value++) write(value, AP);

    // folded order, every step size from 255 down
    for (int index = 0; index < 128; index++) begin
      write(index, AP);
      write(255 - index, AP);
    end

    // shuffled order, each write held against moving pins
    shuffle();
    for (int index = 0; index < 256; index++) begin
      write(order[index], AP);
      disturb(order[index], AP);
    end

    // every code in the LFP range, left and entered again at the same code
    for (int value = 0; value < 256; value++) begin
      write(value, LFP);
      write(value, AP);
      write(value, LFP);
    end

    for (int index = 0; index < 128; index++) begin
      write(index, LFP);
      write(255 - index, LFP);
    end

    // shuffled order with a drawn range, so range changes come with every kind of code step
    shuffle();
    for (int index = 0; index < 256; index++) begin
      bit range;
      range = $unsigned($random(seed)) % 2;
      write(order[index], range);
      disturb(order[index], range);
    end

    // asynchronous reset in the middle of a code in either range, then a write to recover
    foreach (reset_codes[index])
      for (int range = AP; range <= LFP; range++) begin
        reset_with_clk_high(reset_codes[index], range);
        write(reset_codes[index] ^ 8'h81, range);
        reset_with_clk_low(reset_codes[index], range);
        write(reset_codes[index], range);
      end

    $display("decoder: checks %0d failures %0d unknown_outputs %0d", checks, failures, unknown_outputs);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "decoder_tb: no end within 1 ms of simulated time");
  end

endmodule
