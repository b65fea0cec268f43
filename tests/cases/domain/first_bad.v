module island (enable_core,
    reset_core,
    enable,
    reset,
    enable_raw);
 input enable_core;
 input reset_core;
 output enable;
 output reset;
 output enable_raw;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 LSCONV_X1 shift_reset (.A(reset_core),
    .X(reset));
 INVHV_X1 stray_load (.A(enable_core),
    .Y(enable_raw));
endmodule
