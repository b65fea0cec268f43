module island (enable_core,
    enable);
 input enable_core;
 output enable;

 LSCONV_X1 shift_enable (enable_core, enable);
endmodule
