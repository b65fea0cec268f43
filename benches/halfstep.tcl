set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches judge.tcl]
source [file join $root scripts corners.tcl]
source [file join $root scripts bench.tcl]

# a SPICE number in seconds, with its scale suffix
proc spice_value {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?s?$} $word -> number scale]} {
        error "'$word' is no number"
    }
    if {$scale eq {}} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $scale]]}
}

# the deck with the step and the max step of every tran line halved
proc halved_deck {text} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.?tran)\s+(.*)$} $line -> command rest]} {
            set words [regexp -all -inline {\S+} $rest]
            if {[llength $words] < 4 || [string equal -nocase [lindex $words 3] uic]} {
                error "the tran line '[string trim $line]' states no max step"
            }
            foreach index {0 3} {
                lset words $index [format %.6g [expr {[spice_value [lindex $words $index]] / 2}]]
            }
            set line "$command [join $words]"
            incr found
        }
        lappend lines $line
    }
    if {$found == 0} {
        error "the deck has no tran line"
    }
    join $lines \n
}

# the blocks of one table kind in a TOML file, as dicts of their plain values
proc toml_blocks {path table} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set blocks {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend blocks $block
            }
            set inside [expr {$line eq "\[\[$table\]\]"}]
            set block [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set block $key $value
        } elseif {[regexp {^(\w+)\s*=\s*([-+]?[0-9.eE+-]+)$} $line -> key value]} {
            dict set block $key $value
        }
    }
    if {$inside} {
        lappend blocks $block
    }
    return $blocks
}

# deck, judgement and its arguments of one bench
proc bench_entry {path name} {
    foreach block [toml_blocks $path bench] {
        if {[dict exists $block name] && [dict get $block name] eq $name} {
            if {![dict exists $block deck] || ![dict exists $block post]} {
                error "the bench $name in $path has no deck or no post"
            }
            if {![regexp {^tclsh benches/judge\.tcl\s+(\w+)\s*(.*)$} [dict get $block post] -> kind arguments]} {
                error "the bench $name is judged by '[dict get $block post]', not by benches/judge.tcl"
            }
            return [dict create deck [dict get $block deck] kind $kind arguments $arguments]
        }
    }
    error "no bench $name in $path"
}

# limits of the rows on one bench's figures
proc bench_limits {path bench} {
    set limits [dict create]
    foreach block [toml_blocks $path spec] {
        if {![dict exists $block figure] || ![string match $bench.* [dict get $block figure]]} {
            continue
        }
        set figure [string range [dict get $block figure] [string length $bench.] end]
        foreach bound {min max} {
            if {[dict exists $block $bound]} {
                dict set limits $figure $bound [dict get $block $bound]
            }
        }
    }
    return $limits
}

# whether a figure meets its row
proc meets {value bounds} {
    set met 1
    if {[dict exists $bounds max] && $value > [dict get $bounds max]} {
        set met 0
    }
    if {[dict exists $bounds min] && $value < [dict get $bounds min]} {
        set met 0
    }
    return $met
}

# the figures at both steps, each with its verdict; crossing counts must be equal, and every other
# figure must stand on the same side of its row's limits
proc step_verdicts {stated halved limits} {
    set rows {}
    dict for {name value} $stated {
        if {![dict exists $halved $name]} {
            error "the run at half the step gave no $name"
        }
        set other [dict get $halved $name]
        if {[string match *crossings $name]} {
            set same [expr {$value == $other}]
        } else {
            if {![dict exists $limits $name]} {
                error "no row bounds the figure $name"
            }
            set bounds [dict get $limits $name]
            set same [expr {[meets $value $bounds] == [meets $other $bounds]}]
        }
        lappend rows [list $name $value $other $same]
    }
    if {[llength $rows] == 0} {
        error "the judge gave no figures"
    }
    return $rows
}

# the reason of the project's own row KEY in the pending list, or nothing where it has none
proc pending_reason {path key} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+(\S.*)$} $line -> first reason] && $first eq $key} {
            return $reason
        }
    }
    return {}
}

# A failure that the pending list names is a known miss and does not fail the run, and a listed check that
# passes fails until its row goes.
proc verdict {failed reason key} {
    if {$failed && $reason ne {}} {
        return [list "FAIL, the miss $key of signoff/pending" 0]
    }
    if {$failed} {
        return {FAIL 1}
    }
    if {$reason ne {}} {
        return [list "pass, while signoff/pending still lists $key" 1]
    }
    return {pass 0}
}

proc halfstep {bench cell corner_name temp} {
    global root env
    set entry [bench_entry [file join $root signoff tulsync.toml] $bench]
    set limits [bench_limits [file join $root signoff tulsync.limits.toml] $bench]
    set corner [locked_corner $corner_name]
    set stated [bench_text [file join $root [dict get $entry deck]] $corner $cell "$bench of $cell at $corner_name, $temp C" $temp]
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set folder [file join $root build halfstep $bench]
    set texts [dict create stated $stated halved [halved_deck $stated]]
    set pipes [dict create]
    dict for {step text} $texts {
        dict set pipes $step [start_run [file join $folder $step] $text]
    }
    set figures [dict create]
    dict for {step pipe} $pipes {
        set log [finish_run $pipe [file join $folder $step]]
        dict set figures $step [judge [dict get $entry kind] $log [dict get $entry arguments]]
    }
    step_verdicts [dict get $figures stated] [dict get $figures halved] $limits
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh benches/halfstep.tcl BENCH CELL CORNER TEMPERATURE"
        exit 2
    }
    if {[catch {halfstep {*}$argv} rows]} {
        puts stderr "halfstep: $rows"
        exit 1
    }
    set failed 0
    foreach row $rows {
        lassign $row name stated halved same
        set verdict [expr {$same ? "holds" : "differs"}]
        puts [format "%-20s %-12.6g %-12.6g %s" $name $stated $halved $verdict]
        if {!$same} {
            set failed 1
        }
    }
    set key library:halfstep:[lindex $argv 0]
    if {[catch {pending_reason [file join $root signoff pending] $key} reason]} {
        puts stderr "halfstep: $reason"
        exit 1
    }
    lassign [verdict $failed $reason $key] word code
    puts "[lindex $argv 0] of [lindex $argv 1] at [lindex $argv 2], [lindex $argv 3] C, at half the step: $word"
    exit $code
}
