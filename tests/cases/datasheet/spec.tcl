# results of the specification's rows for a datasheet test, in the form that scripts/spec_figures.tcl writes
ls_vddl_min {status pass text {0.74584 V (at most 0.97) at cold} about {LS: lowest VDDL at which A still switches X both ways}}
ls_standby_current {status pass text {0.163121 nA (at most 10) at cold} about {LS with VDDL and A at 0 V: VDDH current in either held state}}
