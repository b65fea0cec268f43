// Stage A island: each 1.2 V input from the core runs straight to a level shifter, and 3.3 V logic follows.
module island_a (core_in, out, out_n);
  input [5:0] core_in;
  output [5:0] out;
  output [2:0] out_n;

  wire [5:0] shifted;
  wire [2:0] shifted_n;
  wire [5:0] inverted;

  // low-conductance shifters on the even inputs, with both outputs used
  LSLC_X1 shifter_0 (.A(core_in[0]), .X(shifted[0]), .X_N(shifted_n[0]));
  LSLC_X1 shifter_2 (.A(core_in[2]), .X(shifted[2]), .X_N(shifted_n[1]));
  LSLC_X1 shifter_4 (.A(core_in[4]), .X(shifted[4]), .X_N(shifted_n[2]));

  // conventional shifters on the odd inputs
  LSCONV_X1 shifter_1 (.A(core_in[1]), .X(shifted[1]));
  LSCONV_X1 shifter_3 (.A(core_in[3]), .X(shifted[3]));
  LSCONV_X1 shifter_5 (.A(core_in[5]), .X(shifted[5]));

  // 3.3 V logic behind the shifters
  genvar index;
  generate
    for (index = 0; index < 6; index = index + 1) begin : logic_stage
      INVHV_X1 invert (.A(shifted[index]), .Y(inverted[index]));
      BUFHV_X2 drive (.A(inverted[index]), .X(out[index]));
    end
    for (index = 0; index < 3; index = index + 1) begin : inverse_stage
      BUFHV_X2 drive (.A(shifted_n[index]), .X(out_n[index]));
    end
  endgenerate
endmodule
