# figures
cell INVHV_X1
corner other
slews {0.1}
loads {0.01}
arcs {}
capacitance {}
leakage {}
