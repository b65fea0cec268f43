// two bus bits and an escaped scalar port, each through a shifter
module island (\mode[0] ,
    level_core,
    level,
    mode);
 input \mode[0] ;
 input [1:0] level_core;
 output [1:0] level;
 output mode;

 /* a bus of wires whose indices do not start at 0 */
 wire [3:2] shifted;
 wire \u_in//net_a ;

 LSLC_X1 \u_in/shift[0]  (.A(level_core[0]),
    .X(shifted[2]));
 LSLC_X1 \u_in/shift[1]  (.A(level_core[1]),
    .X(shifted[3]));
 LSCONV_X1 \u_in/shift_mode  (.A(\mode[0] ),
    .X(\u_in//net_a ));
 BUFHV_X2 \u_out/drive[0]  (.A(shifted[2]), .X(level[0]));
 BUFHV_X2 \u_out/drive[1]  (.A(shifted[3]), .X(level[1]));
 BUFHV_X2 \u_out/drive_mode  (.A(\u_in//net_a ), .X(mode));
endmodule
