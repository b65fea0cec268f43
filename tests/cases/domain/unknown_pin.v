module island (enable_core,
    enable);
 input enable_core;
 output enable;

 LSCONV_X1 shift_enable (.A(enable_core),
    .Y(enable));
endmodule
