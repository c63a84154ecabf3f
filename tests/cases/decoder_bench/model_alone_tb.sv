`timescale 1ns / 1ps

module model_alone_tb;

  logic [18:0] on;
  real vout;
  real iout;

  idac_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (.on(on), .vout(vout), .iout(iout));

  initial begin
    // lines 0, 1 and 4 carry 19 units
    vout = 0.5;
    on = 19'b0000000000000010011;
    #1 $display("model_alone_tb: known iout %.6e", iout);
    on[6] = 1'bx;
    #1 $display("model_alone_tb: unknown iout %f nan %0d", iout, iout != iout);
    $finish;
  end

endmodule
