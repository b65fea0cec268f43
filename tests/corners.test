source [file join [file dirname [info script]] .. scripts corners.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases corners]

test corners-1 {corners and their parameters are read, and other tables are not} {
    set corners [read_corners [file join $cases good.toml]]
    list [dict keys $corners] [dict get $corners typ vddl] [dict get $corners cold temp]
} {{typ cold} 1.2 -40}

test corners-2 {a corner without its temperature is an error} -body {
    read_corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {*a corner has no temp}

test corners-3 {a value that is neither a number nor a string is an error} -body {
    read_corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*cannot read the corner line 'vdd = three'}

test corners-4 {a parameter without a value is an error} -body {
    read_corners [file join $cases garbled_param.toml]
} -returnCodes error -match glob -result {*cannot read the parameter*}

test corners-5 {a file without corners is an error} -body {
    read_corners [file join $cases none.toml]
} -returnCodes error -match glob -result {*no \[\[corner\]\]}

test corners-6 {a missing file is an error} -body {
    read_corners [file join $cases absent.toml]
} -returnCodes error -match glob -result {cannot read *}

test corners-7 {the locked limits hold the six corners of the plan} {
    dict keys [read_corners [file join [file dirname [info script]] .. signoff tulsync.limits.toml]]
} {typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C slow_1p08V_3p60V_125C fast_1p32V_3p60V_m40C sf_1p32V_3p60V_125C fs_1p32V_3p00V_125C}

test corners-8 {a locked corner is found by its name} {
    dict get [locked_corner slow_1p08V_3p60V_125C] vddl
} 1.08

test corners-9 {a corner that the locked limits lack is an error} -body {
    locked_corner nokit_corner
} -returnCodes error -result {no corner nokit_corner in the locked limits}

test corners-10 {the corner is looked up in the file given} {
    dict get [locked_corner cold [file join $cases good.toml]] temp
} -40
