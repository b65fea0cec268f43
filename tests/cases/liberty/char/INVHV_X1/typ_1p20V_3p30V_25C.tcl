# figures for a Liberty test, on a grid of two by two
cell INVHV_X1
corner typ_1p20V_3p30V_25C
slews {0.1 0.2}
loads {0.01 0.02}
arcs {{A Y} {sense negative_unate cell_rise {{1e-10 2e-10} {3e-10 4e-10}} rise_transition {{5e-11 6e-11} {7e-11 8e-11}} cell_fall {{1.5e-10 2.5e-10} {3.5e-10 4.5e-10}} fall_transition {{5.5e-11 6.5e-11} {7.5e-11 8.5e-11}}}}
energy {pin Y related A supplies {VDDH {rise_power {{1e-14 2e-14} {3e-14 4e-14}} fall_power {{-1e-15 1e-15} {2e-15 3e-15}}}}}
capacitance {A {rise 4e-15 fall 5e-15}}
leakage {{A 0} {VDDH 1e-12} {A 1} {VDDH 3e-12}}
input_leakage {{A 0} 0.0 {A 1} 1e-12}
