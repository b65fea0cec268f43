module island (level_core,
    level,
    stray);
 input [1:0] level_core;
 output [1:0] level;
 output stray;

 LSLC_X1 \u_in/shift[0]  (.A(level_core[0]),
    .X(level[0]));
 LSLC_X1 \u_in/shift[1]  (.A(level_core[1]),
    .X(level[1]));
 INVHV_X1 \u_in/stray[1]  (.A(level_core[1]),
    .Y(stray));
endmodule
