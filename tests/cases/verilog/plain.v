`timescale 1ns/1ps
module plain;
  reg a;
  wire x, x_n;

  LSLC_X1 shifter (.A(a), .X(x), .X_N(x_n));

  initial begin
    a = 0;
    #5 $write("%b %b ", x, x_n);
    a = 1;
    #5 $display("%b %b", x, x_n);
    $finish;
  end
endmodule
