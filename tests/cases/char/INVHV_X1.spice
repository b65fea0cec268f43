* a netlist for deck tests
.subckt INVHV_X1 A Y VDDH VSS
.ends INVHV_X1
