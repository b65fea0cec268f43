source [file join [file dirname [info script]] .. scripts waves.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases char]

# threshold crossings
test waves-1 {a rising ramp crosses its middle where a line says} {
    crossing {0 1 2 3} {0 1 2 3} 1.5 rise 0
} 1.5

test waves-2 {a falling ramp crosses going down} {
    crossing {0 1 2 3} {3 2 1 0} 0.75 fall 0
} 2.25

test waves-3 {a crossing on a sample is that sample's time} {
    crossing {0 1 2} {0 1 2} 1 rise 0
} 1.0

test waves-4 {the first of two crossings is taken} {
    crossing {0 1 2 3 4} {0 2 0 2 0} 1 rise 0
} 0.5

test waves-5 {the later crossing is taken when the first lies before the start} {
    crossing {0 1 2 3 4} {0 2 0 2 0} 1 rise 1
} 2.5

test waves-6 {a wave that stops one millivolt short never crosses} -body {
    crossing {0 1 2} {0 1 2.639} 2.64 rise 0
} -returnCodes error -match glob -result {the wave never passes 2.64 V going rise*}

test waves-7 {a wave going the wrong way never crosses} -body {
    crossing {0 1 2} {3 2 1} 1.5 rise 0
} -returnCodes error -match glob -result {the wave never passes*}

# values and integrals
test waves-8 {a value between samples is interpolated} {
    value_at {0 2} {0 4} 0.5
} 1.0

test waves-9 {a value outside the simulated time is an error} -body {
    value_at {0 1} {0 1} 1.5
} -returnCodes error -match glob -result {*outside the simulated time}

test waves-10 {the integral of a ramp between two inner times} {
    integral {0 1 2} {0 1 2} 0.5 1.5
} 1.0

test waves-11 {an integral that stops before it starts is an error} -body {
    integral {0 1 2} {0 1 2} 1.5 0.5
} -returnCodes error -result {an integral needs its stop after its start}

# delay and transition
set thresholds {delay 0.5 slew_lower 0.2 slew_upper 0.8}

test waves-12 {delay and 20 to 80 transition of a falling output} {
    set timing [edge_timing {0 1e-9 1.5e-9 2e-9 2.5e-9 3e-9} {0 0 0.6 1.2 1.2 1.2} {3.3 3.3 3.3 1.65 0 0} {0 1.2} {0 3.3} rise fall 0 $thresholds]
    list [format %.4g [dict get $timing delay]] [format %.4g [dict get $timing transition]]
} {5e-10 6e-10}

test waves-13 {delay and transition of a rising output, between samples} {
    set timing [edge_timing {0 1e-9 2e-9 3e-9} {3.3 3.3 0 0} {0 0 0 3.3} {0 3.3} {0 3.3} fall rise 0 $thresholds]
    list [format %.4g [dict get $timing delay]] [format %.4g [dict get $timing transition]]
} {1e-09 6e-10}

test waves-14 {an output that stops short of its 20% threshold fails, never reading zero} -body {
    edge_timing {0 1e-9 2e-9 3e-9} {0 0 3.3 3.3} {3.3 3.3 0.661 0.661} {0 3.3} {0 3.3} rise fall 0 $thresholds
} -returnCodes error -match glob -result {the wave never passes 0.66 V going fall*}

# ngspice's wrdata columns
test waves-15 {wrdata columns are read as time and two waves} {
    set waves [read_wrdata [file join $cases good.txt] {in out}]
    list [dict get $waves time] [dict get $waves out]
} {{0.0 1.0e-9 2.0e-9} {3.3 3.3 0.0}}

test waves-16 {a missing file is an error} -body {
    read_wrdata [file join $cases none.txt] {in out}
} -returnCodes error -match glob -result {cannot read *}

test waves-17 {a line with a column missing is an error} -body {
    read_wrdata [file join $cases short_line.txt] {in out}
} -returnCodes error -match glob -result {*a line has 3 numbers, not 4*}

test waves-18 {a word for a number is an error} -body {
    read_wrdata [file join $cases not_number.txt] {in out}
} -returnCodes error -match glob -result {*not a number: nan}

test waves-19 {time running backwards is an error} -body {
    read_wrdata [file join $cases backwards.txt] {in out}
} -returnCodes error -match glob -result {*time runs backwards*}

test waves-20 {a single time point is an error} -body {
    read_wrdata [file join $cases one_row.txt] {in out}
} -returnCodes error -match glob -result {*fewer than two time points}
