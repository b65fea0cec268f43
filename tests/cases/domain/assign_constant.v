module island (enable_core,
    enable);
 input enable_core;
 output enable;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 assign enable_core = 1'b0;
endmodule
