module island (enable_core,
    enable,
    clock);
 input enable_core;
 output enable;
 output clock;

 wire shifted_enable;
 wire enable_n;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(shifted_enable));
 INVHV_X1 invert (.A(shifted_enable),
    .Y(enable_n));
 LSLC_X1 shift_again (.A(enable_n),
    .X(clock));
 BUFHV_X2 drive_enable (.A(shifted_enable),
    .X(enable));
endmodule
