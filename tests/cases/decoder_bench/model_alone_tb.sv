`timescale 1ns / 1ps

module model_alone_tb;

  logic [18:0] on;
  logic lfp;
  real vout;
  real iout;

  idac_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (.on(on), .lfp(lfp), .vout(vout), .iout(iout));

  initial begin
    // lines 0, 1 and 4 carry 19 units
    vout = 0.5;
    lfp = 0;
    on = 19'b0000000000000010011;
    #1 $display("model_alone_tb: ap iout %.6e nan %0d", iout, iout != iout);
    lfp = 1;
    #1 $display("model_alone_tb: lfp iout %.6e nan %0d", iout, iout != iout);
    lfp = 1'bx;
    #1 $display("model_alone_tb: unknown range iout %f nan %0d", iout, iout != iout);
    lfp = 0;
    on[6] = 1'bx;
    #1 $display("model_alone_tb: unknown code iout %f nan %0d", iout, iout != iout);
    $finish;
  end

endmodule
