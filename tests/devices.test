source [file join [file dirname [info script]] .. study devices fit.tcl]

set devices_cases [file join [file dirname [file normalize [info script]]] cases devices]

# square law from 0 V in 10 mV steps, with a leakage floor below threshold
proc devices_curve {k ratio vth last} {
    set points {}
    for {set index 0} {$index <= round($last * 100)} {incr index} {
        set vgs [expr {$index / 100.0}]
        lappend points [list $vgs [expr {$vgs > $vth ? $k * $ratio * ($vgs - $vth) ** 2 : 1e-12}]]
    }
    return $points
}

proc devices_error_pct {found expected} {
    expr {abs($found - $expected) / $expected * 100}
}

# one point placed into a sorted curve
proc devices_insert {points vgs id} {
    set index 0
    foreach point $points {
        if {[lindex $point 0] > $vgs} {
            break
        }
        incr index
    }
    linsert $points $index [list $vgs $id]
}

# fit
test devices-1 {a square law with K 50 uA/V2 and Vth 0.6 V is recovered within 1%} {
    set fit [square_law_fit [devices_curve 50e-6 4.0 0.6 3.3] 4.0]
    list [expr {[devices_error_pct [dict get $fit k] 50e-6] < 1}] [expr {[devices_error_pct [dict get $fit vth] 0.6] < 1}] \
        [format %.2f [dict get $fit low]] [format %.2f [dict get $fit high]]
} {1 1 0.80 1.30}

test devices-2 {a PMOS curve read from its file keeps positive magnitudes} {
    lindex [sweep_read [file join $devices_cases pmos.txt] pmos] 2
} {0.8 6.61771406e-7}

test devices-3 {an NMOS curve read from its file keeps positive magnitudes} {
    lindex [sweep_read [file join $devices_cases nmos.txt] nmos] 0
} {0.78 3.04261684e-5}

test devices-4 {a curve that never conducts fails} -body {
    set points {}
    for {set index 0} {$index <= 330} {incr index} {
        lappend points [list [expr {$index / 100.0}] 0.0]
    }
    square_law_fit $points 4.0
} -returnCodes error -result {the current never rises over the sweep}

test devices-5 {a curve whose threshold leaves the window beyond the sweep fails} -body {
    square_law_fit [devices_curve 50e-6 4.0 3.0 3.3] 4.0
} -returnCodes error -match glob -result {the sweep ends at 3.3 V, short of the window's top at 3.7 V}

test devices-6 {a window that starts below the fitted threshold fails} -body {
    window_fit [devices_curve 50e-6 4.0 0.6 3.3] 4.0 0.5 0.9
} -returnCodes error -match glob -result {the fitted threshold 0.* V is not below the window, which starts at 0.5 V}

test devices-7 {a window with too few points fails} -body {
    window_fit [devices_curve 50e-6 4.0 0.6 3.3] 4.0 0.8 0.85
} -returnCodes error -result {6 sweep points in the window from 0.8 V to 0.85 V, fewer than 10}

# sweep files
test devices-8 {a missing sweep fails} -body {
    sweep_read [file join $devices_cases nokit_nmos.txt] nmos
} -returnCodes error -match glob -result {there is no sweep *nokit_nmos.txt}

test devices-9 {a current that is no number fails with its line} -body {
    sweep_read [file join $devices_cases nmos_garbled.txt] nmos
} -returnCodes error -match glob -result {*line 4 reads ' 8.20000000e-01 nan', not two numbers}

test devices-10 {a sweep without its column names fails} -body {
    sweep_read [file join $devices_cases nmos_no_header.txt] nmos
} -returnCodes error -match glob -result {*not the column names v-sweep and a current}

test devices-11 {an empty sweep fails} -body {
    sweep_read [file join $devices_cases nmos_empty.txt] nmos
} -returnCodes error -match glob -result {*the first line is '', not the column names*}

test devices-12 {a sweep cut short fails} -body {
    sweep_read [file join $devices_cases nmos_short.txt] nmos
} -returnCodes error -match glob -result {*2 sweep points, fewer than three}

test devices-13 {a sweep that steps back fails} -body {
    sweep_read [file join $devices_cases nmos_repeated.txt] nmos
} -returnCodes error -match glob -result {*line 4 steps |Vgs| to 0.78 V, not above the line before}

test devices-14 {the polarity must be named} -body {
    sweep_read [file join $devices_cases nmos.txt] nokit_nmos
} -returnCodes error -result {no polarity called nokit_nmos}

# window boundaries
# A point with twice the square-law current is placed half a millivolt either side of each edge of the
# window from 0.8 V to 1.3 V. Inside, it adds a point and a large residual; outside, it changes nothing.
test devices-15 {a wrong point just below the window's start is left out} {
    set points [devices_insert [devices_curve 50e-6 4.0 0.6 3.3] 0.7995 [expr {2 * 50e-6 * 4 * 0.1995 ** 2}]]
    set fit [window_fit $points 4.0 0.8 1.3]
    list [dict get $fit points] [expr {[dict get $fit residual_pct] < 1e-6}]
} {51 1}

test devices-16 {a wrong point just above the window's start is taken in} {
    set points [devices_insert [devices_curve 50e-6 4.0 0.6 3.3] 0.8005 [expr {2 * 50e-6 * 4 * 0.2005 ** 2}]]
    set fit [window_fit $points 4.0 0.8 1.3]
    list [dict get $fit points] [expr {[dict get $fit residual_pct] > 10}] [dict get $fit residual_vgs]
} {52 1 0.8005}

test devices-17 {a wrong point just below the window's top is taken in} {
    set points [devices_insert [devices_curve 50e-6 4.0 0.6 3.3] 1.2995 [expr {2 * 50e-6 * 4 * 0.6995 ** 2}]]
    set fit [window_fit $points 4.0 0.8 1.3]
    list [dict get $fit points] [expr {[dict get $fit residual_pct] > 10}] [dict get $fit residual_vgs]
} {52 1 1.2995}

test devices-18 {a wrong point just above the window's top is left out} {
    set points [devices_insert [devices_curve 50e-6 4.0 0.6 3.3] 1.3005 [expr {2 * 50e-6 * 4 * 0.7005 ** 2}]]
    set fit [window_fit $points 4.0 0.8 1.3]
    list [dict get $fit points] [expr {[dict get $fit residual_pct] < 1e-6}]
} {51 1}

test devices-19 {a sweep that ends on the window's top is enough} {
    dict get [window_fit [devices_curve 50e-6 4.0 0.6 1.3] 4.0 0.8 1.3] points
} 51

test devices-20 {a sweep that ends one step short of the window's top fails} -body {
    window_fit [devices_curve 50e-6 4.0 0.6 1.29] 4.0 0.8 1.3
} -returnCodes error -result {the sweep ends at 1.29 V, short of the window's top at 1.3 V}

# worst residual
# With K (W/L) = 100 uA/V2 and Vth 0.5 V the square law gives 25 uA at 1.0 V and 49 uA at 1.2 V. The swept
# currents stand 2% and 5% below it, in both orders.
test devices-21 {the larger residual is picked when it comes first} {
    lassign [worst_residual [list [list 1.0 [expr {25e-6 / 1.05}]] [list 1.2 [expr {49e-6 / 1.02}]]] 100e-6 1.0 0.5] worst where
    list [format %.3f $worst] $where
} {5.000 1.0}

test devices-22 {the larger residual is picked when it comes last} {
    lassign [worst_residual [list [list 1.0 [expr {25e-6 / 1.02}]] [list 1.2 [expr {49e-6 / 1.05}]]] 100e-6 1.0 0.5] worst where
    list [format %.3f $worst] $where
} {5.000 1.2}

test devices-23 {a current that is not positive fails the residual} -body {
    worst_residual {{1.0 25e-6} {1.2 0.0}} 100e-6 1.0 0.5
} -returnCodes error -result {the current at 1.2 V is 0.0 A, not positive}

# minimum input voltage
# By hand, Kp (W/L)p / (Kn (W/L)n) = 20e-6 * 2 / (50e-6 * 5) = 0.16 and |Vthp| (2 VDDH - 3 |Vthp|) =
# 0.5 * (6 - 1.5) = 2.25 V2, so (Vin)min = sqrt(0.36) + 0.5 = 1.1 V.
test devices-24 {the formula meets the hand value} {
    format %.6f [minimum_input_voltage 50e-6 5 0.5 20e-6 2 0.5 3.0]
} 1.100000

test devices-25 {half the NMOS K, as a square law with 1/2 would give, moves the figure} {
    format %.6f [minimum_input_voltage 25e-6 5 0.5 20e-6 2 0.5 3.0]
} 1.348528

test devices-26 {a signed Vthp is refused} -body {
    minimum_input_voltage 50e-6 5 0.5 20e-6 2 -0.5 3.0
} -returnCodes error -result {|Vthp| is -0.5, not a positive number}

test devices-27 {a |Vthp| of two thirds of VDDH leaves no root} -body {
    minimum_input_voltage 50e-6 5 0.5 20e-6 2 2.0 3.0
} -returnCodes error -result {2 VDDH - 3 |Vthp| is 0 V, so the formula has no root}

# balance of the device currents
test devices-28 {the crossing lies between the two points around it} {
    format %.4f [crossing_voltage {{0.8 1e-5} {0.9 2e-5} {1.0 4e-5}} 3e-5]
} 0.9500

test devices-29 {a current the sweep never reaches fails} -body {
    crossing_voltage {{0.8 1e-5} {0.9 2e-5}} 3e-5
} -returnCodes error -result {the sweep never reaches 3e-5 A}

test devices-30 {a current below the sweep's start fails} -body {
    crossing_voltage {{0.8 1e-5} {0.9 2e-5}} 1e-6
} -returnCodes error -result {the sweep starts at 1e-5 A, already above 1e-6 A}

# half step
test devices-31 {a move of one resolution holds} {
    half_step_flag 0.9000 0.9007 0.0007
} held

test devices-32 {a move just past the resolution is flagged} {
    half_step_flag 0.9000 0.9008 0.0007
} moved

test devices-33 {a move down just past the resolution is flagged} {
    half_step_flag 0.9008 0.9000 0.0007
} moved

# schematic sizes
test devices-34 {sizes are read by device name} {
    schematic_sizes [file join $devices_cases latch.sch] {MN1 MP1}
} {MN1 {w 3.20 l 0.45 ng 4} MP1 {w 0.30 l 0.50 ng 1}}

test devices-35 {a matched pair gives its sizes} {
    pair_sizes [schematic_sizes [file join $devices_cases latch.sch] {MN1 MN2}] MN1 MN2
} {w 3.20 l 0.45 ng 4}

test devices-36 {an unmatched pair fails} -body {
    pair_sizes [schematic_sizes [file join $devices_cases latch.sch] {MP1 MP2}] MP1 MP2
} -returnCodes error -result {MP1 has w=0.30 and MP2 has w=0.40, so the pair is not matched}

test devices-37 {a device missing from the schematic fails} -body {
    schematic_sizes [file join $devices_cases latch.sch] {MN3}
} -returnCodes error -match glob -result {*latch.sch has no device MN3}

test devices-38 {a width that is no number fails} -body {
    schematic_sizes [file join $devices_cases latch.sch] {MP3}
} -returnCodes error -match glob -result {*latch.sch: MP3 has no number for w}

test devices-39 {a missing schematic fails} -body {
    schematic_sizes [file join $devices_cases nokit.sch] {MN1}
} -returnCodes error -match glob -result {there is no schematic *nokit.sch}

cleanupTests
