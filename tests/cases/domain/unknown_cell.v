module island (enable_core,
    enable);
 input enable_core;
 output enable;

 wire shifted;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(shifted));
 DLYHV_X1 delay (.A(shifted),
    .X(enable));
endmodule
