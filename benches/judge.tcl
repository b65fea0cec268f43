source [file join [file dirname [file normalize [info script]]] .. scripts numbers.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# node levels of the two valid states, in shares of VDDH
# The inner pair lat_b and lat_nb is judged too, since a cell without X_N would otherwise pass a latch that
# stands in neither state.
set valid {
    high {x 1 x_n 0 lat_b 0 lat_nb 1}
    low {x 0 x_n 1 lat_b 1 lat_nb 0}
}

# every 'name = number' line
proc printed {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "ngspice printed '$name = $value', which is no number"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc value {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    dict get $values $name
}

# worst distance from one valid state, in percent of VDDH
proc state_error {values instance state vdd} {
    global valid
    set worst 0.0
    dict for {node share} [dict get $valid $state] {
        set name ${instance}_$node
        if {![dict exists $values $name]} {
            if {$node in {x lat_b lat_nb}} {
                error "ngspice printed no $name"
            }
            continue
        }
        set worst [expr {max($worst, abs([dict get $values $name] - $share * $vdd) / $vdd * 100)}]
    }
    return $worst
}

# standby
proc standby {values instances} {
    set error 0.0
    set current 0.0
    foreach {instance state} $instances {
        set vdd [value $values ${instance}_vddh]
        set error [expr {max($error, [state_error $values $instance $state $vdd])}]
        set current [expr {max($current, abs([value $values ${instance}_current]) * 1e9)}]
    }
    dict create hold_error_pct $error vddh_current_na $current
}

# power-up, against the nearer valid state
proc powerup {values instances} {
    set error 0.0
    foreach instance $instances {
        set vdd [value $values ${instance}_vddh]
        set nearest [expr {min([state_error $values $instance high $vdd], [state_error $values $instance low $vdd])}]
        set error [expr {max($error, $nearest)}]
    }
    dict create state_error_pct $error
}

# lowest switching VDDL from the bisection trace
proc vddl_min {values} {
    set steps [dict size [dict filter $values key vddl_step*]]
    if {$steps < 3} {
        error "the search printed $steps steps, fewer than three"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set volts($step) [value $values vddl_step$step]
        set switched($step) [value $values switched_step$step]
        if {$switched($step) ni {0 1}} {
            error "step $step switched is $switched($step), neither 0 nor 1"
        }
    }
    if {!$switched(0)} {
        error "the shifter does not switch at the top of the range, $volts(0) V"
    }
    set high $volts(0)
    set low $volts(1)
    if {$switched(1)} {
        return [dict create vddl_min_v $low]
    }
    for {set step 2} {$step < $steps} {incr step} {
        set middle [expr {($high + $low) / 2}]
        # ngspice prints each step rounded, so a step may stand up to 0.1 mV off the middle.
        if {abs($volts($step) - $middle) > 1e-4} {
            error "step $step tried $volts($step) V where the bisection stood at $middle V"
        }
        if {$switched($step)} {
            set high $volts($step)
        } else {
            set low $volts($step)
        }
    }
    dict create vddl_min_v $high
}

# paper comparison, the delay saved in percent of LSCONV_X1's
proc gains {values} {
    set found [dict create]
    foreach edge {tplh tphl} {
        set conventional [value $values ${edge}_lsconv]
        set new [value $values ${edge}_lslc]
        if {$conventional <= 0 || $new <= 0} {
            error "a $edge delay is not positive: $conventional and $new"
        }
        dict set found ${edge}_gain_pct [expr {($conventional - $new) / $conventional * 100}]
    }
    return $found
}

# copies of the slow-edge bench and the states before and after their edge
# In the node-set runs copy r holds A high and copy f holds it low.
set edge_copies {r {low high} f {high low}}

# copies of the wake-up bench, the state each holds and the state that A calls for
set wake_copies {hh {high high} hl {high low} lh {low high} ll {low low}}

# supplies of the wake-up bench, vddl_h of copies hh and lh, and vddl_l of copies hl and ll
set wake_supplies {h l}

# half the width of a bench window, volts
set window 0.04

# judged outputs of one copy, X_N where the cell has it
proc outputs {values instance} {
    if {[dict exists $values ${instance}_x_n]} {
        return {x x_n}
    }
    return {x}
}

# nodes whose 50% crossings are counted
proc counted {values instance} {
    concat [outputs $values $instance] {lat_b lat_nb}
}

# distance of one node's count of 50% crossings from the count that its input calls for
proc crossing_error {values name expected} {
    set count [value $values ${name}_crossings]
    if {$count < 0 || abs($count - round($count)) > 1e-6} {
        error "$name crossed 50% $count times, which is no count"
    }
    expr {abs(round($count) - $expected)}
}

# A copy whose node starts on the other side of half VDDH from its state started on the wrong branch, and
# its crossing count would mean nothing.
proc check_start {values instance state vdd} {
    global valid
    foreach node [counted $values $instance] {
        set start [value $values ${instance}_${node}_start]
        set high [expr {[dict get $valid $state $node] > 0.5}]
        if {($start > $vdd / 2) != $high} {
            error "$instance starts on the wrong branch, $node at $start V where the $state state holds it [expr {$high ? "high" : "low"}]"
        }
    }
}

# the window of one trip must lie within the sweep that found it, from 0 V to VDDL
proc check_window {values name} {
    global window
    set trip [value $values sweep_${name}_trip]
    set vddl [value $values sweep_vddl]
    if {$trip - $window < 0 || $trip + $window > $vddl} {
        error [format "the window of %s, %.4g to %.4g V, lies outside the sweep from 0 to %.4g V" \
            $name [expr {$trip - $window}] [expr {$trip + $window}] $vddl]
    }
}

# largest distance of one output from its level while it must stay there, in percent of VDDH
proc excursion {values name share vdd} {
    set level [expr {$share * $vdd}]
    set highest [value $values ${name}_highest]
    set lowest [value $values ${name}_lowest]
    expr {max(abs($highest - $level), abs($lowest - $level)) / $vdd * 100}
}

# slow edges, then node sets after the word starts
proc slow_edge {values arguments} {
    global edge_copies
    set split [lsearch -exact $arguments starts]
    if {$split < 1 || $split == [llength $arguments] - 1} {
        error "the slow-edge judgement needs edge runs, the word starts and node-set runs"
    }
    set edges [lrange $arguments 0 [expr {$split - 1}]]
    set starts [lrange $arguments [expr {$split + 1}] end]
    foreach copy [dict keys $edge_copies] {
        check_window $values $copy
    }
    set extra 0
    set error 0.0
    foreach run $edges {
        dict for {copy states} $edge_copies {
            lassign $states before after
            set instance ${run}_$copy
            set vdd [value $values ${instance}_vddh]
            check_start $values $instance $before $vdd
            foreach node [counted $values $instance] {
                set extra [expr {max($extra, [crossing_error $values ${instance}_$node 1])}]
            }
            set error [expr {max($error, [state_error $values $instance $after $vdd])}]
        }
    }
    foreach run $starts {
        dict for {copy states} $edge_copies {
            set instance ${run}_$copy
            set vdd [value $values ${instance}_vddh]
            set error [expr {max($error, [state_error $values $instance [lindex $states 1] $vdd])}]
        }
    }
    dict create extra_crossings $extra state_error_pct $error
}

# wake-up of VDDL, after the sweep that starts from the held states
proc wake {values runs} {
    global valid wake_copies wake_supplies
    if {[llength $runs] == 0} {
        error "the wake-up judgement needs its runs"
    }
    foreach supply $wake_supplies {
        check_window $values $supply
    }
    set extra 0
    set glitch 0.0
    set error 0.0
    foreach run [concat sweep $runs] {
        dict for {copy states} $wake_copies {
            lassign $states held called
            set instance ${run}_$copy
            set vdd [value $values ${instance}_vddh]
            check_start $values $instance $held $vdd
            if {$run eq "sweep"} {
                continue
            }
            if {$held eq $called} {
                foreach output [outputs $values $instance] {
                    set share [dict get $valid $held $output]
                    set glitch [expr {max($glitch, [excursion $values ${instance}_$output $share $vdd])}]
                }
            }
            foreach node [counted $values $instance] {
                set extra [expr {max($extra, [crossing_error $values ${instance}_$node [expr {$held ne $called}]])}]
            }
            set error [expr {max($error, [state_error $values $instance $called $vdd])}]
        }
    }
    dict create extra_crossings $extra glitch_pct $glitch state_error_pct $error
}

proc judge {kind text arguments} {
    set failure [ngspice_failure $text]
    if {$failure ne {}} {
        error "ngspice: $failure"
    }
    set values [printed $text]
    switch -- $kind {
        standby {standby $values $arguments}
        powerup {powerup $values $arguments}
        vddl_min {vddl_min $values}
        gains {gains $values}
        slow_edge {slow_edge $values $arguments}
        wake {wake $values $arguments}
        default {error "no judgement called $kind"}
    }
}

if {[info script] eq $argv0} {
    set kind [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
        if {![file readable $log]} {
            error "cannot read $log"
        }
        set file [open $log]
        set text [read $file]
        close $file
        judge $kind $text $arguments
    } figures]} {
        puts stderr "judge: $figures"
        exit 1
    }
    dict for {name figure} $figures {
        puts [format "%s = %.6g" $name $figure]
    }
}
