set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts characterize.tcl]
source [file join $root scripts libparse.tcl]

# table points in ns and pF, and how far each kind of figure may stray from the Liberty value
set points {
    INVHV_X1 {{0.2 0.02}}
    BUFHV_X2 {{0.2 0.02} {0.1 0.2}}
    LSCONV_X1 {{0.2 0.02}}
    LSLC_X1 {{0.2 0.02}}
}
set capacitance_point {0.05 0.001}
set bounds {energy 0.02 capacitance 0.02 leakage 0.05 cycle 0.05}
set window 40e-9
set hold 2e-6

proc second_deck {cell settings corner netlist edges} {
    global env window hold
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set process [dict get $corner process]
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set high [pin_volts $settings $corner $from]
    set outputs [lmap pin [dict keys [dict get $settings outputs]] {string tolower $pin}]
    set supplies [live_supplies $settings $corner]
    set ports [string tolower [join [ports_of $netlist $cell]]]
    set lines [list "* second simulation of $cell at [dict get $corner name], written by study/crosscheck/crosscheck.tcl"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process" ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".temp [dict get $corner temp]" ".include [file normalize $netlist]"
    lappend lines ".option method=gear gmin=1e-15" ".param ramp=1e-10 load=1e-15 start=1e-9"

    # one copy switching with every output loaded, and one held in each state on supplies of its own
    set input [string tolower $from]
    dict for {port value} [dict get $settings supplies] {
        lappend lines "v[string tolower $port] [string tolower $port] 0 [rail_volts $corner $value]"
    }
    lappend lines "vin $input 0 pwl(0 0 {start} 0 {start+ramp} $high {start+$window} $high {start+$window+ramp} 0)"
    lappend lines "xdut $ports $cell"
    foreach output $outputs {
        lappend lines "c$output $output 0 {load}"
    }
    foreach level {0 1} {
        set renamed [list "$input " "${input}_$level "]
        foreach output $outputs {
            lappend renamed "$output " "${output}_$level "
        }
        foreach port $supplies {
            set net [string tolower $port]
            lappend renamed "$net " "${net}_$level "
            lappend lines "v${net}_$level ${net}_$level 0 [rail_volts $corner [dict get $settings supplies $port]]"
        }
        lappend lines "vin_$level ${input}_$level 0 [expr {$level * $high}]"
        lappend lines "xheld_$level [string trim [string map $renamed "$ports "]] $cell"
    }

    lappend lines ".control" "set num_threads=1"

    # leakage with the switching copy idle, the input source's share included
    lappend lines "alterparam start=1" "reset" "tran 1e-8 $hold 0 1e-8"
    foreach level {0 1} {
        foreach source [concat [lmap port $supplies {string tolower $port}] in] {
            lappend lines "meas tran leakage_${level}_$source avg i(v${source}_$level) from=[expr {0.75 * $hold}] to=$hold"
        }
    }

    # one run a table point, at half the characteriser's step and with Gear in place of the trapezoidal rule
    foreach edge $edges {
        lassign $edge name ramp load
        set step [expr {min(5e-12, $ramp / 20) / 2}]
        set start 1e-9
        set second [expr {$start + $window}]
        lappend lines "alterparam ramp=$ramp" "alterparam load=$load" "alterparam start=$start" "reset"
        lappend lines "tran [expr {$step / 5}] [expr {$second + $window}] 0 $step"
        foreach input_edge {rise fall} begin [list $start $second] {
            set end [expr {$begin + $window}]
            foreach port $supplies {
                set net [string tolower $port]
                lappend lines "meas tran ${name}_supply_${net}_$input_edge integ i(v$net) from=$begin to=$end"
            }
            lappend lines "meas tran ${name}_input_$input_edge integ i(vin) from=$begin to=$end"
            foreach output $outputs {
                lappend lines "meas tran ${name}_output_${output}_$input_edge find v($output) at=[expr {$end - 1e-12}]"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    join $lines \n
}

# names of every value that the deck prints
proc second_names {settings corner edges} {
    set supplies [lmap port [live_supplies $settings $corner] {string tolower $port}]
    set outputs [lmap pin [dict keys [dict get $settings outputs]] {string tolower $pin}]
    set names {}
    foreach level {0 1} {
        foreach net [concat $supplies in] {
            lappend names leakage_${level}_$net
        }
    }
    foreach edge $edges {
        set name [lindex $edge 0]
        foreach input_edge {rise fall} {
            foreach net $supplies {
                lappend names ${name}_supply_${net}_$input_edge
            }
            lappend names ${name}_input_$input_edge
            foreach output $outputs {
                lappend names ${name}_output_${output}_$input_edge
            }
        }
    }
    return $names
}

# every 'name = value' that ngspice's meas printed
proc measured {log names} {
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![is_number $value]} {
            error "ngspice printed no value for $name"
        }
        dict set found $name $value
    }
    return $found
}

# Figures of the second simulation in Liberty's units (pJ, pF, pW). The energy of each supply stands on the
# edges of the output that carries it, and the cycle is all that the supplies give over both edges.
proc second_figures {values settings corner edges} {
    global window
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set high [pin_volts $settings $corner $from]
    set carrier [energy_pin $settings]
    set supplies [live_supplies $settings $corner]
    set figures [dict create]
    foreach level {0 1} {
        foreach port $supplies {
            set volts [rail_volts $corner [dict get $settings supplies $port]]
            dict set figures leakage $level $port [expr {-[dict get $values leakage_${level}_[string tolower $port]] * $volts * 1e12}]
        }
    }
    foreach edge $edges {
        lassign $edge name ramp load
        set cycle 0.0
        foreach input_edge {rise fall} after {1 0} {
            set rising {}
            foreach arc [dict get $settings arcs] {
                lassign $arc - to sense
                set output_edge [output_edge $sense $input_edge]
                set rail [pin_volts $settings $corner $to]
                set target [expr {$output_edge eq "rise" ? $rail : 0}]
                set final [dict get $values ${name}_output_[string tolower $to]_$input_edge]
                if {abs($final - $target) > 0.02 * $rail} {
                    error "$name: $to is at [format %.3f $final] V, not settled at $target V, at the end of the window"
                }
                if {$output_edge eq "rise"} {
                    lappend rising $to
                }
                if {$to eq $carrier} {
                    set carried $output_edge
                }
            }
            foreach port $supplies {
                set volts [rail_volts $corner [dict get $settings supplies $port]]
                set drawn [expr {-$volts * [dict get $values ${name}_supply_[string tolower $port]_$input_edge]}]
                set leakage [expr {[dict get $figures leakage $after $port] * 1e-12 * $window}]
                set charged 0.0
                foreach pin $rising {
                    if {[dict get $settings outputs $pin] eq $port} {
                        set charged [expr {$charged + $load * $volts * $volts}]
                    }
                }
                dict set figures $name energy $port ${carried}_power [expr {($drawn - $leakage - $charged) * 1e12}]
                set cycle [expr {$cycle + $drawn * 1e12}]
            }
            dict set figures $name ${input_edge}_capacitance [expr {abs([dict get $values ${name}_input_$input_edge]) / $high * 1e12}]
        }
        dict set figures $name cycle $cycle
    }

    # The input source's leakage joins the input's own supply, as in Liberty, once the energies are taken.
    set supply [dict get $settings inputs $from]
    foreach level {0 1} {
        set input [expr {-[dict get $values leakage_${level}_in] * $level * $high * 1e12}]
        dict set figures leakage $level $supply [expr {[dict get $figures leakage $level $supply] + $input}]
    }
    return $figures
}

# The kit's logic cells give no related_pg_pin in internal_power, which then belongs to the output's supply.
proc power_supply {power pin} {
    if {![catch {attribute $power related_pg_pin} supply]} {
        return $supply
    }
    attribute $pin related_power_pin
}

# the same figures as the library gives them
proc liberty_figures {path cell settings points capacitance_point} {
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set library [read_liberty $path]
    set group [group_named $library cell $cell]
    set figures [dict create]
    foreach leakage [groups_of $group leakage_power] {
        set when [attribute $leakage when]
        set level [expr {$when eq $from ? 1 : $when eq "!$from" ? 0 : ""}]
        if {$level eq ""} {
            error "$cell has a leakage state $when that is not its input alone"
        }
        set port [expr {[catch {attribute $leakage related_pg_pin} supply] ? "" : $supply}]
        dict set figures leakage $level $port [attribute $leakage value]
    }
    foreach level {0 1} {
        if {![dict exists $figures leakage $level]} {
            error "$cell has no leakage for $from at $level"
        }
    }
    set pin [group_named $group pin $from]
    foreach edge {rise fall} {
        dict set figures capacitance ${edge}_capacitance [attribute $pin ${edge}_capacitance]
    }
    set carrier [group_named $group pin [energy_pin $settings]]
    foreach power [groups_of $carrier internal_power] {
        set port [power_supply $power $carrier]
        foreach point $points {
            lassign $point slew load
            foreach kind {rise_power fall_power} {
                dict set figures "$slew $load" $port $kind [table_entry [lindex [groups_of $power $kind] 0] $slew $load]
            }
        }
    }
    return $figures
}

# energy of one input cycle from OpenSTA's report_power of a netlist that holds the cell alone, in pJ
proc sta_cycle {cell settings library slew load folder} {
    global window
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set outputs [dict keys [dict get $settings outputs]]
    file mkdir $folder
    set ports [concat [list $from] $outputs]
    set text [list "module one ([join [string tolower $ports] {, }]);" "  input [string tolower $from];"]
    foreach pin $outputs {
        lappend text "  output [string tolower $pin];"
    }
    lappend text "  $cell dut ([join [lmap pin $ports {format .%s(%s) $pin [string tolower $pin]}] {, }]);" "endmodule"
    set file [open [file join $folder one.v] w]
    puts $file [join $text \n]
    close $file

    # Two transitions of the input in a period of both windows make one cycle.
    set period [expr {2 * $window * 1e9}]
    set script [list "read_liberty [file normalize $library]" "read_verilog one.v" "link_design one"]
    lappend script "create_clock -name cycle -period $period" "set_input_transition $slew \[get_ports [string tolower $from]\]"
    lappend script "set_load $load \[get_ports {[string tolower $outputs]}\]"
    lappend script "set_power_activity -input_ports [string tolower $from] -activity 2 -duty 0.5"
    lappend script "report_power -instances \[get_cells dut\] -digits 6"
    set file [open [file join $folder power.tcl] w]
    puts $file [join $script \n]
    close $file
    if {[catch {exec sh -c {cd "$1" && exec sta -no_init -no_splash -exit power.tcl > power.log 2>&1} sh $folder} problem]} {
        error "sta failed: $problem; see $folder/power.log"
    }
    set file [open [file join $folder power.log]]
    set log [read $file]
    close $file
    cycle_energy $log $period
}

# the instance's total power times the period, in pJ, from report_power's line for dut
proc cycle_energy {log period} {
    if {[regexp -line -nocase {^.*(error|warning).*$} $log line]} {
        error "sta reported '[string trim $line]'"
    }
    if {![regexp -line {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+dut\s*$} $log -> internal switching leakage total]} {
        error "report_power printed no line for dut"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![is_number $value]} {
            error "report_power printed '$value' for dut, which is no number"
        }
    }
    expr {$total * $period * 1e-9 * 1e12}
}

# rows of figure, Liberty, second simulation and their ratio, with the verdict against the bound
proc compare {rows bounds} {
    set lines {}
    set failed 0
    foreach row $rows {
        lassign $row kind name library second
        if {![is_number $library] || ![is_number $second]} {
            error "$name: no number to compare ($library, $second)"
        }
        if {$second == 0} {
            error "$name: the second simulation gives zero"
        }
        set deviation [expr {$library / double($second) - 1}]
        set verdict pass
        if {abs($deviation) > [dict get $bounds $kind]} {
            set verdict fail
            set failed 1
        }
        lappend lines [list $name $library $second [format %+.2f%% [expr {100 * $deviation}]] $verdict]
    }
    list $failed $lines
}

proc crosscheck {cell corner_name library folder} {
    global root points capacitance_point bounds
    set settings [read_settings $cell]
    set corner [locked_corner $corner_name]
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "there is no extracted netlist $netlist"
    }
    set cell_points [dict get $points $cell]
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set supplies [live_supplies $settings $corner]

    # deck and run
    set edges {}
    foreach point [concat [list $capacitance_point] $cell_points] index [lsearch -all [concat [list $capacitance_point] $cell_points] *] {
        lassign $point slew load
        lappend edges [list point_$index [expr {$slew * 1e-9 / 0.6}] [expr {$load * 1e-12}]]
    }
    set log [run_deck $folder [second_deck $cell $settings $corner $netlist $edges] "the second simulation of $cell"]
    set second [second_figures [measured $log [second_names $settings $corner $edges]] $settings $corner $edges]
    set lib [liberty_figures $library $cell $settings $cell_points $capacitance_point]

    # rows
    set rows {}
    foreach level {0 1} {
        foreach port $supplies {
            if {![dict exists $lib leakage $level $port]} {
                error "$cell has no leakage for $from at $level from $port"
            }
            lappend rows [list leakage "leakage, $from = $level, $port (pW)" [dict get $lib leakage $level $port] [dict get $second leakage $level $port]]
        }
    }
    foreach edge {rise fall} {
        lappend rows [list capacitance "${edge}_capacitance of $from (pF)" [dict get $lib capacitance ${edge}_capacitance] [dict get $second point_0 ${edge}_capacitance]]
    }
    foreach point $cell_points index [lsearch -all $cell_points *] {
        foreach port $supplies {
            foreach kind {rise_power fall_power} {
                if {![dict exists $lib $point $port $kind]} {
                    error "$cell has no $kind from $port on [energy_pin $settings]"
                }
                lappend rows [list energy "$kind, $port, at $point (pJ)" [dict get $lib $point $port $kind] [dict get $second point_[expr {$index + 1}] energy $port $kind]]
            }
        }
    }
    set first [lindex $cell_points 0]
    set cycle [sta_cycle $cell $settings $library {*}$first [file join $folder sta]]
    lappend rows [list cycle "cycle of $from at $first, report_power (pJ)" $cycle [dict get $second point_1 cycle]]
    compare $rows $bounds
}

if {[info script] eq $argv0} {
    lassign $argv corner library cells
    if {$cells eq {}} {
        set cells [dict keys $points]
    }
    set failed {}
    puts [format "%-9s %-44s %12s %12s %9s %s" cell figure Liberty second deviation verdict]
    foreach cell $cells {
        if {![dict exists $points $cell]} {
            puts stderr "crosscheck: no table points for $cell"
            exit 1
        }
        if {[catch {crosscheck $cell $corner $library [file join build crosscheck $cell]} result]} {
            puts stderr "crosscheck: $cell: $result"
            exit 1
        }
        lassign $result - lines
        foreach line $lines {
            puts [format "%-9s %-44s %12.6g %12.6g %9s %s" $cell {*}$line]
            if {[lindex $line end] eq "fail"} {
                lappend failed "$cell [lindex $line 0]"
            }
        }
    }
    if {$failed ne {}} {
        puts stderr "crosscheck: [llength $failed] figures past their bounds: [join $failed {; }]"
        exit 1
    }
}
