set settings {
    supplies {VDDH vdd VSS 0}
    footprint inv
    inputs {A VDDH}
    outputs {Y VDDH}
    functions {Y !A}
    arcs {{A Y negative_unate}}
    states {{A 0} {A 1}}
}
