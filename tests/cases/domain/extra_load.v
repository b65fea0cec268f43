module island (enable_core,
    enable,
    enable_raw);
 input enable_core;
 output enable;
 output enable_raw;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 INVHV_X1 stray_load (.A(enable_core),
    .Y(enable_raw));
endmodule
