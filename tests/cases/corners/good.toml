kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

[[spec]]
name = "row"
max = 10

[[corner]]
name = "cold"
process = "ss"
vdd = 3.6
temp = -40
