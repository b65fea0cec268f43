set settings {
    supplies {VDDH vdd VSS 0}
    footprint buf
    inputs {A VDDH}
    outputs {X VDDH}
    functions {X A}
    arcs {{A X positive_unate}}
    states {{A 0} {A 1}}
}
