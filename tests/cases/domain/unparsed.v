module island (enable_core,
    enable);
 input enable_core;
 output enable;
 reg held;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
endmodule
