# The 1.2 V nets and the shifters are kept from the resizer before the floorplan, beside the flow settings of
# config.mk, since neither alone kept BUFHV_X2 off these nets (design review, R6).
set_dont_touch [get_nets core_in*]
set_dont_touch [get_cells shifter_*]
