source [file join [file dirname [info script]] .. scripts spec_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases spec_figures]

proc case {name} {
    file join $::cases $name
}

test spec_figures-1 {each row of the limits gets its status, the run's text and its about text} {
    spec_figures [case report.json] [case limits.toml]
} {ls_vddl_min {status pass text {0.74584 V (at most 0.97) at cold} about {LS: lowest VDDL at which A still switches X both ways}} ls_standby_current {status pass text {0.163121 nA (at most 10) at cold} about {LS with VDDL and A at 0 V: VDDH current in either held state}}}

test spec_figures-2 {a row of the limits that the report lacks fails} -body {
    spec_figures [case one_row.json] [case limits.toml]
} -returnCodes error -match glob -result {*has no spec item ls_standby_current}

test spec_figures-3 {a report without the spec check fails} -body {
    spec_figures [case no_spec.json] [case limits.toml]
} -returnCodes error -match glob -result {*has no spec check}

test spec_figures-4 {an item without its text fails} -body {
    spec_figures [case no_text.json] [case limits.toml]
} -returnCodes error -match glob -result {*a spec item has no text}

test spec_figures-5 {a garbled report fails} -body {
    spec_figures [case garbled.json] [case limits.toml]
} -returnCodes error -match glob -result {*is no JSON report*}

test spec_figures-6 {a missing report fails} -body {
    spec_figures [case absent.json] [case limits.toml]
} -returnCodes error -match glob -result {cannot read *}

test spec_figures-7 {stretch rows are left out, the others kept} {
    dict keys [spec_abouts [case limits.toml]]
} {ls_vddl_min ls_standby_current}
