module island (enable_core,
    enable,
    enable_echo);
 input enable_core;
 output enable;
 output enable_echo;

 LSCONV_X1 shift_enable (.A(enable_core),
    .X(enable));
 assign enable_echo = enable_core;
endmodule
