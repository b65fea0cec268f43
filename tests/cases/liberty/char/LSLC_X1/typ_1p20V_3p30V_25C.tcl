# figures of a level shifter for a Liberty test, on a grid of two by two
cell LSLC_X1
corner typ_1p20V_3p30V_25C
slews {0.1 0.2}
loads {0.01 0.02}
arcs {{A X} {sense positive_unate cell_rise {{1e-10 2e-10} {3e-10 4e-10}} rise_transition {{5e-11 6e-11} {7e-11 8e-11}} cell_fall {{1.5e-10 2.5e-10} {3.5e-10 4.5e-10}} fall_transition {{5.5e-11 6.5e-11} {7.5e-11 8.5e-11}}} {A X_N} {sense negative_unate cell_rise {{1.1e-10 2.1e-10} {3.1e-10 4.1e-10}} rise_transition {{5e-11 6e-11} {7e-11 8e-11}} cell_fall {{1.6e-10 2.6e-10} {3.6e-10 4.6e-10}} fall_transition {{5.5e-11 6.5e-11} {7.5e-11 8.5e-11}}}}
energy {pin X related A supplies {VDDH {rise_power {{6e-13 6.1e-13} {6.2e-13 6.3e-13}} fall_power {{9e-13 9.1e-13} {9.2e-13 9.3e-13}}} VDDL {rise_power {{1e-14 1.1e-14} {1.2e-14 1.3e-14}} fall_power {{2e-14 2.1e-14} {2.2e-14 2.3e-14}}}}}
capacitance {A {rise 1.1e-14 fall 1.2e-14}}
leakage {{A 0} {VDDH 4e-11 VDDL 2e-12} {A 1} {VDDH 5e-11 VDDL 3e-12}}
input_leakage {{A 0} 0.0 {A 1} 5e-12}
