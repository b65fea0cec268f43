set settings {
    supplies {VDDH vdd VSS 0}
    footprint fill
}
