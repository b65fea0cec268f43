set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waves.tcl]
source [file join $root scripts corners.tcl]
source [file join $root scripts settings.tcl]

# a number, vdd, or a parameter of the corner
proc rail_volts {corner word} {
    if {[is_number $word]} {
        return $word
    }
    if {![dict exists $corner $word]} {
        error "the corner [dict get $corner name] has no value for $word"
    }
    dict get $corner $word
}

proc pin_volts {settings corner pin} {
    foreach group {inputs outputs} {
        if {[dict exists $settings $group $pin]} {
            set supply [dict get $settings $group $pin]
            return [rail_volts $corner [dict get $settings supplies $supply]]
        }
    }
    error "$pin is neither an input nor an output"
}

proc ports_of {netlist cell} {
    set file [open $netlist]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist has no .subckt $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Ramp, both edge starts and the stop time, with a settling time, five ramps and 100 ps a fF after each
# edge. The settling time is 2 ns unless the settings give their own in ns, as the level shifters do.
proc edge_plan {settings slew load} {
    set base 2e-9
    if {[dict exists $settings settle]} {
        set base [expr {[dict get $settings settle] * 1e-9}]
    }
    set ramp [expr {$slew / 0.6}]
    set settle [expr {$base + 5 * $ramp + 1e5 * $load}]
    set start 1e-10
    set second [expr {$start + $ramp + $settle}]
    list $ramp $start $second [expr {$second + $ramp + $settle}]
}

# supplies that carry a voltage at the corner, the ones whose current and leakage count
proc live_supplies {settings corner} {
    set live {}
    dict for {port value} [dict get $settings supplies] {
        if {[rail_volts $corner $value] != 0} {
            lappend live $port
        }
    }
    return $live
}

proc deck {cell settings corner netlist points} {
    global env
    set process [dict get $corner process]
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "* $cell at [dict get $corner name], written by scripts/characterize.tcl"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process" ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".temp [dict get $corner temp]" ".include [file normalize $netlist]"
    lappend lines ".param slew=1e-10 load=1e-15 start=1e-10 second=5e-9"

    # supplies and the circuit
    dict for {port value} [dict get $settings supplies] {
        lappend lines "v[string tolower $port] [string tolower $port] 0 [rail_volts $corner $value]"
    }
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set high [pin_volts $settings $corner $from]
    lappend lines "vin [string tolower $from] 0 dc 0 pwl(0 0 {start} 0 {start+slew/0.6} $high {second} $high {second+slew/0.6} 0)"
    set ports [ports_of $netlist $cell]
    lappend lines "xdut [string tolower [join $ports]] $cell"
    foreach pin [dict keys [dict get $settings outputs]] {
        lappend lines "c[string tolower $pin] [string tolower $pin] 0 {load}"
    }

    # every table point in this one run
    lappend lines ".control" "set num_threads=1" "option noinit"
    set saved [list v([string tolower $from])]
    foreach pin [dict keys [dict get $settings outputs]] {
        lappend saved v([string tolower $pin])
    }
    foreach port [live_supplies $settings $corner] {
        lappend saved i(v[string tolower $port])
    }
    lappend saved i(vin)
    foreach point $points {
        lassign $point name slew load
        lassign [edge_plan $settings $slew $load] ramp start second stop
        set step [expr {min(5e-12, $ramp / 20)}]
        lappend lines "alterparam slew=$slew" "alterparam load=$load" "alterparam start=$start" "alterparam second=$second" "reset"
        lappend lines "tran [expr {$step / 5}] [expr {$stop + 1e-11}] 0 $step" "wrdata $name.txt [join $saved]"
    }

    # Leakage is taken at a gmin far below the leakage itself.
    lappend lines "option gmin=1e-15"
    foreach state [dict get $settings states] index [lsearch -all [dict get $settings states] *] {
        dict for {pin level} $state {
            lappend lines "alter vin dc = [expr {$level ? $high : 0}]"
        }
        lappend lines "op"
        foreach source [concat [lmap port [live_supplies $settings $corner] {string cat v[string tolower $port]}] vin] {
            lappend lines "let leakage_${index}_$source = i($source)" "print leakage_${index}_$source"
        }
    }
    lappend lines "quit" ".endc" ".end"
    join $lines \n
}

# names of the wrdata columns, in the deck's order
proc wave_names {settings corner} {
    set names in
    foreach pin [dict keys [dict get $settings outputs]] {
        lappend names out_$pin
    }
    foreach port [live_supplies $settings $corner] {
        lappend names supply_$port
    }
    lappend names source
}

proc points {grid} {
    set found {}
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    foreach slew $slews i [lsearch -all $slews *] {
        foreach load $loads j [lsearch -all $loads *] {
            lappend found [list point_${i}_$j [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
        }
    }
    return $found
}

# Leakage is subtracted from the DC operating points of both states, because the supply current rings
# from step to step after an edge and a sample at the end of the window can be off by hundreds of nA.
proc edge_energy {times current volts begin end switch leakage_before leakage_after charged} {
    if {$switch < $begin || $switch > $end} {
        error "the input crosses at [format %.4g $switch] s, outside the window"
    }
    set drawn [expr {-$volts * [integral $times $current $begin $end]}]
    set leakage [expr {$leakage_before * ($switch - $begin) + $leakage_after * ($end - $switch)}]
    expr {$drawn - $leakage - $charged * $volts * $volts}
}

# the output edge that an input edge gives through an arc
proc output_edge {sense input_edge} {
    expr {($sense eq "negative_unate") == ($input_edge eq "rise") ? "fall" : "rise"}
}

# figures of one table point: every arc's timing by output edge, the energy of each supply by the edge of
# the output that carries it, and the input capacitance by input edge
proc measure_point {settings corner grid waves leakage slew load} {
    set thresholds [dict get $grid thresholds]
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set carrier [energy_pin $settings]
    set times [dict get $waves time]
    set input [dict get $waves in]
    set input_rails [list 0 [pin_volts $settings $corner $from]]
    set input_middle [expr {[dict get $thresholds delay] * [lindex $input_rails 1]}]
    lassign [edge_plan $settings $slew $load] ramp start second stop

    set figures [dict create]
    foreach input_edge {rise fall} begin [list $start $second] end [list $second $stop] before {0 1} {
        set rising {}
        foreach arc [dict get $settings arcs] {
            lassign $arc - to sense
            set edge [output_edge $sense $input_edge]
            set output [dict get $waves out_$to]
            set output_rails [list 0 [pin_volts $settings $corner $to]]
            set timing [edge_timing $times $input $output $input_rails $output_rails $input_edge $edge $begin $thresholds]

            # Each output must have reached its rail before the window closes, or the energy is cut short.
            set rail [lindex $output_rails 1]
            set target [expr {$edge eq "rise" ? $rail : 0}]
            set final [value_at $times $output [expr {$end - 1e-12}]]
            if {abs($final - $target) > 0.02 * $rail} {
                error "$to is at [format %.3f $final] V, not settled at $target V, when the next edge comes"
            }
            dict set figures arcs "$from $to" $edge $timing
            if {$edge eq "rise"} {
                lappend rising $to
            }
            if {$to eq $carrier} {
                set carried $edge
            }
        }

        # energy of each supply, less the C V2 of the loads it charges
        set switch [crossing $times $input $input_middle $input_edge $begin]
        foreach port [live_supplies $settings $corner] {
            set volts [rail_volts $corner [dict get $settings supplies $port]]
            set charged 0.0
            foreach pin $rising {
                if {[dict get $settings outputs $pin] eq $port} {
                    set charged [expr {$charged + $load}]
                }
            }
            set leakage_before [state_leakage $leakage $from $before $port]
            set leakage_after [state_leakage $leakage $from [expr {1 - $before}] $port]
            dict set figures energy $port $carried [edge_energy $times [dict get $waves supply_$port] $volts $begin $end $switch $leakage_before $leakage_after $charged]
        }

        set charge [integral $times [dict get $waves source] $begin $end]
        dict set figures input_capacitance $input_edge [expr {abs($charge) / [lindex $input_rails 1]}]
    }
    return $figures
}

proc state_leakage {leakage pin level supply} {
    set state [list $pin $level]
    if {![dict exists $leakage $state $supply]} {
        error "no leakage of the state $state from $supply"
    }
    dict get $leakage $state $supply
}

proc printed_leakage {log name what} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> amperes] || ![is_number $amperes]} {
        error "ngspice printed no leakage for $what"
    }
    return $amperes
}

proc leakage_values {log settings corner} {
    set found [dict create]
    foreach state [dict get $settings states] index [lsearch -all [dict get $settings states] *] {
        foreach port [live_supplies $settings $corner] {
            set volts [rail_volts $corner [dict get $settings supplies $port]]
            set amperes [printed_leakage $log leakage_${index}_v[string tolower $port] "state $state from $port"]
            dict set found $state $port [expr {-$amperes * $volts}]
        }
    }
    return $found
}

# The input source feeds the gate leakage of the input stage, thin-oxide in a level shifter, which the
# supplies do not see. Liberty adds it to the leakage of the input pin's own supply.
proc input_leakage {log settings corner} {
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set high [pin_volts $settings $corner $from]
    set found [dict create]
    foreach state [dict get $settings states] index [lsearch -all [dict get $settings states] *] {
        set amperes [printed_leakage $log leakage_${index}_vin "state $state from the input"]
        dict set found $state [expr {-$amperes * [dict get $state $from] * $high}]
    }
    return $found
}

# a list of table values as rows of input transition by columns of load
proc table_rows {values count} {
    set rows {}
    for {set at 0} {$at < [llength $values]} {incr at $count} {
        lappend rows [lrange $values $at [expr {$at + $count - 1}]]
    }
    return $rows
}

# The deck drives one input, so settings with more inputs, or an arc from another pin, would lose figures
# without a word. A cell with several outputs names the one whose arcs carry the energy of each edge.
proc single_input {cell settings} {
    set inputs [dict keys [dict get $settings inputs]]
    if {[llength $inputs] != 1} {
        error "$cell has [llength $inputs] inputs, and the characteriser drives one"
    }
    set outputs [dict keys [dict get $settings outputs]]
    set arcs [dict get $settings arcs]
    if {[llength $arcs] != [llength $outputs]} {
        error "$cell has [llength $arcs] arcs for [llength $outputs] outputs, and the characteriser measures one arc an output"
    }
    foreach arc $arcs {
        lassign $arc from to sense
        if {$from ne [lindex $inputs 0] || $to ni $outputs || $sense ni {positive_unate negative_unate}} {
            error "$cell has the arc '$arc', which is not from its input to one of its outputs with a unate sense"
        }
    }
    if {[llength [lsort -unique [lmap arc $arcs {lindex $arc 1}]]] != [llength $arcs]} {
        error "$cell has two arcs to one output"
    }
    energy_pin $settings
    return
}

# the output whose arcs carry the energy of an edge
proc energy_pin {settings} {
    set outputs [dict keys [dict get $settings outputs]]
    if {[dict exists $settings energy]} {
        set pin [dict get $settings energy]
        if {$pin ni $outputs} {
            error "the energy is put on $pin, which is no output"
        }
        return $pin
    }
    if {[llength $outputs] != 1} {
        error "the settings name no output to carry the energy of its [llength $outputs] outputs"
    }
    lindex $outputs 0
}

# one ngspice run in a folder of its own, which fails on any error that ngspice reports
proc run_deck {folder text what} {
    global env
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder deck.sp] w]
    puts $file $text
    close $file
    file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp > deck.log 2>&1} sh $folder} problem]
    set file [open [file join $folder deck.log]]
    set log [read $file]
    close $file
    if {$status} {
        error "ngspice failed on $what: $problem; see $folder/deck.log"
    }
    if {[regexp -line -nocase {^.*(error|aborted|too small).*$} $log line]} {
        error "ngspice reported '[string trim $line]' for $what; see $folder/deck.log"
    }
    return $log
}

proc characterize {cell corner_name folder out} {
    global root
    set settings [read_settings $cell]
    set grid [read_grid]
    single_input $cell $settings
    set corner [locked_corner $corner_name]
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "there is no extracted netlist $netlist; run signoff extract first"
    }

    # deck and run
    set points [points $grid]
    set log [run_deck $folder [deck $cell $settings $corner $netlist $points] "$cell at $corner_name"]

    # figures of every point
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set leakage [leakage_values $log $settings $corner]
    set capacitance_point [dict get $grid capacitance_point]
    set tables [dict create]
    foreach point $points {
        lassign $point name slew load
        if {[catch {read_wrdata [file join $folder $name.txt] [wave_names $settings $corner]} waves]} {
            error "the table point $name of $cell at $corner_name did not run: $waves"
        }
        if {[catch {measure_point $settings $corner $grid $waves $leakage $slew $load} figures]} {
            error "$cell at $corner_name, slew [format %g $slew] s, load [format %g $load] F: $figures"
        }
        dict for {arc edges} [dict get $figures arcs] {
            foreach edge {rise fall} {
                foreach kind {delay transition} {
                    dict lappend tables [list $arc $edge $kind] [dict get $edges $edge $kind]
                }
            }
        }
        dict for {port edges} [dict get $figures energy] {
            foreach edge {rise fall} {
                dict lappend tables [list $port $edge energy] [dict get $edges $edge]
            }
        }
        if {abs($slew * 1e9 - [dict get $capacitance_point slew]) < 1e-9 && abs($load * 1e12 - [dict get $capacitance_point load]) < 1e-9} {
            set capacitance [dict get $figures input_capacitance]
        }
    }
    if {![info exists capacitance]} {
        error "the capacitance point $capacitance_point is not on the grid"
    }

    # rows of input transition by columns of load
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set count [llength $loads]
    set arcs [dict create]
    foreach arc [dict get $settings arcs] {
        lassign $arc from to sense
        set arc_figures [dict create sense $sense]
        foreach {name edge kind} {cell_rise rise delay rise_transition rise transition cell_fall fall delay fall_transition fall transition} {
            dict set arc_figures $name [table_rows [dict get $tables [list "$from $to" $edge $kind]] $count]
        }
        dict set arcs "$from $to" $arc_figures
    }
    set energy [dict create]
    foreach port [live_supplies $settings $corner] {
        foreach {name edge} {rise_power rise fall_power fall} {
            dict set energy $port $name [table_rows [dict get $tables [list $port $edge energy]] $count]
        }
    }

    set result [dict create cell $cell corner $corner_name slews $slews loads $loads arcs $arcs \
        energy [dict create pin [energy_pin $settings] related $from supplies $energy] \
        capacitance [dict create $from $capacitance] \
        leakage $leakage input_leakage [input_leakage $log $settings $corner]]
    file mkdir [file dirname $out]
    set file [open $out w]
    puts $file "# Generated by scripts/characterize.tcl from build/extracted/$cell.spice; SI units."
    dict for {key value} $result {
        puts $file [list $key $value]
    }
    close $file
}

if {[info script] eq $argv0} {
    lassign $argv cell corner
    set began [clock milliseconds]
    if {[catch {characterize $cell $corner [file join build char run $cell $corner] [file join build char $cell $corner.tcl]} problem]} {
        puts stderr "characterize: $problem"
        exit 1
    }
    puts [format "characterised %s at %s in %.1f s" $cell $corner [expr {([clock milliseconds] - $began) / 1000.0}]]
}
