# Wire parasitics are taken from the kit's technology LEF (RPERSQ, CPERSQDIST and EDGECAPACITANCE at each layer's
# default width), which holds the figures for Metal1 to Metal5 that the router uses.
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
