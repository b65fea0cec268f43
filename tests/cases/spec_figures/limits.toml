kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "tt"
vdd = 3.3
temp = 25

[[spec]]
name = "ls_vddl_min"
figure = "vddl_min_ls.vddl_min_v"
max = 0.97
unit = "V"
about = "LS: lowest VDDL at which A still switches X both ways"

[[spec]]
name = "ls_standby_current"
figure = "standby_ls.vddh_current_na"
max = 10
unit = "nA"
about = "LS with VDDL and A at 0 V: VDDH current in either held state"

[[spec]]
name = "ls_gain"
figure = "compare.gain_pct"
min = 30
unit = "%"
stretch = true
about = "a stretch row, which signoff only notes"
