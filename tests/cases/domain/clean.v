module island (enable_core,
    clock_core,
    enable,
    clock,
    clock_n);
 input enable_core;
 input clock_core;
 output enable;
 output clock;
 output clock_n;

 wire shifted_enable;
 wire shifted_clock;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(shifted_enable));
 LSLC_X1 shift_clock (.A(clock_core),
    .X(shifted_clock),
    .X_N(clock_n));
 BUFHV_X2 drive_enable (.A(shifted_enable),
    .X(enable));
 INVHV_X1 drive_clock (.A(shifted_clock),
    .Y(clock));
 TAPHV TAP_TAPCELL_ROW_0_1 ();
 FILLHV_1 FILLER_0_0 ();
endmodule
