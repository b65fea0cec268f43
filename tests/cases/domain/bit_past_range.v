module island (level_core,
    level);
 input [1:0] level_core;
 output [1:0] level;

 LSLC_X1 shift_0 (.A(level_core[0]),
    .X(level[0]));
 LSLC_X1 shift_1 (.A(level_core[2]),
    .X(level[1]));
endmodule
