module island (enable_core,
    enable,
    enable_raw);
 input enable_core;
 output enable;
 output enable_raw;

 wire core_side;
 wire far_side;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 INVHV_X1 stray_load (.A(far_side),
    .Y(enable_raw));
 assign far_side = core_side;
 assign core_side = enable_core;
endmodule
