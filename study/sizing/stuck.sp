* sizing study: whether both latch nodes can stay low with VDDL on and A at 0 V
* The operating point starts from lat and lat_n low. MN2 holds lat low, and lat_n stays low only if MK1
* out-drives MPW2.

.include circuit.sp

vh vddh 0 {supply_high}
vl vddl 0 {supply_low}
va a 0 0

.control
set num_threads=1
op
echo lat_n = $&v(lat_n)
echo lat_nb = $&v(lat_nb)
.endc

.end
