module island (enable_core,
    reset_core,
    enable,
    reset,
    reset_raw);
 input enable_core;
 input reset_core;
 output enable;
 output reset;
 output reset_raw;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 LSCONV_X1 shift_reset (.A(reset_core),
    .X(reset));
 INVHV_X1 stray_load (.A(reset_core),
    .Y(reset_raw));
endmodule
