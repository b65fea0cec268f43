# One edge of A switches both outputs, so its energy goes on the arcs of X alone (design review, R16).
# The voltage ranges span the corner table of the plan, 1.08 V to 1.32 V on VDDL and 3.0 V to 3.6 V on VDDH.
# tPLH at slow_1p08V_3p60V_125C passes 2 ns even unloaded, so each edge is given 8 ns to settle.
set settings {
    supplies {VDDH vdd VDDL vddl VSS 0}
    footprint lsup
    inputs {A VDDL}
    outputs {X VDDH X_N VDDH}
    functions {X A X_N !A}
    arcs {{A X positive_unate} {A X_N negative_unate}}
    energy X
    states {{A 0} {A 1}}
    settle 8
    shifter {type LH input_range {1.08 1.32} output_range {3.0 3.6} standby standby_lslc_x1}
}
