`timescale 1ns/1ps
module hold;
  reg a, vddh_level, vddl_level, vss_level;
  wire vddh = vddh_level;
  wire vddl = vddl_level;
  wire vss = vss_level;
  wire x, x_n;

  LSLC_X1 shifter (.VDDH(vddh), .VDDL(vddl), .VSS(vss), .A(a), .X(x), .X_N(x_n));

  task show(input [8*12-1:0] step);
    begin
      #5 $display("%0s %b %b", step, x, x_n);
    end
  endtask

  initial begin
    vss_level = 0; vddh_level = 0; vddl_level = 0; a = 0;
    show("unpowered");
    vddh_level = 1;
    show("powerup");
    vddl_level = 1; a = 1;
    show("high");
    a = 0;
    show("low");
    vddl_level = 0;
    show("standby");
    a = 1;
    show("input_moves");
    vddl_level = 1;
    show("wake");
    vddl_level = 0; vddh_level = 0;
    show("vddh_off");
    vddh_level = 1;
    show("vddh_back");
    $finish;
  end
endmodule
