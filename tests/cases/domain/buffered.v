module island (enable_core,
    enable);
 input enable_core;
 output enable;

 wire net1;

 BUFHV_X2 input1 (.A(enable_core),
    .X(net1));
 LSCONV_X1 shift_enable (.A(net1),
    .X(enable));
endmodule
