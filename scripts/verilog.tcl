source [file join [file dirname [file normalize [info script]]] libparse.tcl]

# the table point whose delays the specify blocks carry, input transition in ns and load in pF
set delay_point {slew 0.1 load 0.01}

# a Liberty function as a Verilog expression
proc expression {function} {
    if {![regexp {^[\sA-Za-z0-9_!&|^()*+']+$} $function]} {
        error "cannot translate the function '$function'"
    }
    if {[string first ' $function] >= 0} {
        error "postfix inversion in '$function' is not translated"
    }
    string map {! ~ * & + |} $function
}

# Supply pins are ports only when USE_POWER_PINS is defined, so that the model also fits a netlist written
# without them, as the flow writes it.
proc port_lines {supplies inputs outputs} {
    set signals [concat [lmap pin $inputs {list input $pin}] [lmap pin $outputs {list output $pin}]]
    set lines {}
    if {$supplies ne {}} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach pin $supplies index [lsearch -all $supplies *] {
            set last [expr {$index == [llength $supplies] - 1 && $signals eq {}}]
            lappend lines "  inout $pin[expr {$last ? "" : ","}]"
        }
        lappend lines "`endif"
    }
    foreach signal $signals index [lsearch -all $signals *] {
        lappend lines "  [join $signal][expr {$index == [llength $signals] - 1 ? "" : ","}]"
    }
    return $lines
}

# A level shifter's outputs follow its data pin while the pin's own supply is on and keep their state while
# it is off. Without VDDH or VSS the state is lost and the outputs are unknown. Without supply pins the model
# is the function alone.
proc shifter_lines {cell outputs data level power ground} {
    set lines [list "" "`ifdef USE_POWER_PINS" "  reg held;" "  initial held = 1'bx;"]
    lappend lines "  always @($data or $level or $power or $ground)" \
        "    if ($power !== 1'b1 || $ground !== 1'b0)" "      held = 1'bx;" \
        "    else if ($level === 1'b1)" "      held = $data;" "    else if ($level !== 1'b0)" "      held = 1'bx;"
    foreach pin $outputs {
        regsub -all "\\m$data\\M" [expression [attribute [group_named $cell pin $pin] function]] held function
        lappend lines "  assign $pin = ($power === 1'b1 && $ground === 1'b0) ? $function : 1'bx;"
    }
    lappend lines "`else"
    foreach pin $outputs {
        lappend lines "  assign $pin = [expression [attribute [group_named $cell pin $pin] function]];"
    }
    lappend lines "`endif"
}

proc module_text {cell} {
    global delay_point
    set name [lindex $cell 1]
    set inputs {}
    set outputs {}
    foreach pin [groups_of $cell pin] {
        set direction [attribute $pin direction]
        switch -- $direction {
            input {lappend inputs [lindex $pin 1]}
            output {lappend outputs [lindex $pin 1]}
            default {error "$name: pin [lindex $pin 1] has the direction $direction"}
        }
    }
    set supplies {}
    set power {}
    set ground {}
    foreach pin [groups_of $cell pg_pin] {
        set type [attribute $pin pg_type]
        lappend supplies [lindex $pin 1]
        if {$type eq "primary_ground" && $ground eq {}} {
            set ground [lindex $pin 1]
        }
    }

    set lines [list "`celldefine" "module $name ("]
    lappend lines {*}[port_lines $supplies $inputs $outputs] ");"
    if {![catch {attribute $cell is_level_shifter} shifter] && $shifter eq "true"} {
        if {[llength $inputs] != 1} {
            error "$name: a level shifter with [llength $inputs] inputs"
        }
        set data [lindex $inputs 0]
        set level [attribute [group_named $cell pin $data] input_signal_level]
        set power [attribute [group_named $cell pin [lindex $outputs 0]] related_power_pin]
        if {$ground eq {} || $level ni $supplies || $power ni $supplies} {
            error "$name: the supplies $supplies hold no ground, or not $level and $power"
        }
        lappend lines {*}[shifter_lines $cell $outputs $data $level $power $ground]
    } else {
        foreach pin $outputs {
            lappend lines "" "  assign $pin = [expression [attribute [group_named $cell pin $pin] function]];"
        }
    }

    if {$outputs eq {}} {
        lappend lines "endmodule" "`endcelldefine"
        return [join $lines \n]
    }

    # specify
    lappend lines "" "  specify"
    foreach pin $outputs {
        foreach timing [groups_of [group_named $cell pin $pin] timing] {
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set table [lindex [groups_of $timing $kind] 0]
                if {$table eq {}} {
                    error "$name: the arc to $pin has no $kind"
                }
                lappend delays [table_entry $table [dict get $delay_point slew] [dict get $delay_point load]]
            }
            lappend lines "    ([attribute $timing related_pin] => $pin) = ([join $delays {, }]);"
        }
    }
    lappend lines "  endspecify" "endmodule" "`endcelldefine"
    join $lines \n
}

proc write_verilog {liberty out} {
    global delay_point
    set library [read_liberty $liberty]
    set modules {}
    foreach cell [groups_of $library cell] {
        lappend modules [module_text $cell]
    }
    if {$modules eq {}} {
        error "$liberty has no cell"
    }
    file mkdir [file dirname $out]
    set file [open $out w]
    puts $file "// Generated by scripts/verilog.tcl from [file tail $liberty]. Rebuild with make and copy with make views; do not edit."
    puts $file "// Each specify delay is the cell_rise and cell_fall entry at input transition [dict get $delay_point slew] ns and load [dict get $delay_point load] pF."
    puts $file "`timescale 1ns/1ps\n"
    puts $file [join $modules \n\n]
    close $file
}

if {[info script] eq $argv0} {
    lassign $argv liberty out
    if {[catch {write_verilog $liberty $out} problem]} {
        puts stderr "verilog: $problem"
        exit 1
    }
}
