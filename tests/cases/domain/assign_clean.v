module island (enable_core,
    enable);
 input enable_core;
 output enable;

 wire core_side;
 wire far_side;

 assign core_side = enable_core;
 assign far_side = core_side;
 LSCONV_X1 shift_enable (.A(far_side),
    .X(enable));
endmodule
