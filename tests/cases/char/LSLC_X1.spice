* a netlist for deck tests
.subckt LSLC_X1 A X X_N VDDH VDDL VSS
.ends LSLC_X1
