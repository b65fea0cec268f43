module island (enable_core,
    reset_core,
    enable);
 input enable_core;
 input reset_core;
 output enable;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 assign enable_core = reset_core;
endmodule
