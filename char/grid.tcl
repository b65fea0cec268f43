# table indices, input transition in ns from 20% to 80% and output load in pF
set slews {0.02 0.05 0.1 0.2 0.5 1.0 2.0}
set loads {0.001 0.005 0.01 0.02 0.05 0.1 0.2}

# thresholds as shares of each pin's own swing
set thresholds {delay 0.5 slew_lower 0.2 slew_upper 0.8}

# Pin capacitance is taken at one light point of the grid, the one nearest the quick edges that signoff's arcs check drives.
set capacitance_point {slew 0.05 load 0.001}
