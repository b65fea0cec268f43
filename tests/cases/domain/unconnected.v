module island (enable_core,
    enable,
    spare);
 input enable_core;
 output enable;
 output spare;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 LSLC_X1 shift_spare (.X(spare));
endmodule
