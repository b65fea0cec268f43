# The 1.2 V inputs enter at the left edge beside the shifter column, and the 3.3 V outputs leave at the right.
set_io_pin_constraint -pin_names [get_ports core_in*] -region left:*
set_io_pin_constraint -pin_names [concat [get_ports out*]] -region right:*
