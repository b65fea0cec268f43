source [file join [file dirname [info script]] .. scripts domain.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases domain]
set liberty [file join [file dirname [file normalize [info script]]] .. lib tulsync_typ_1p20V_3p30V_25C.lib]

proc foreign {name args} {
    lindex [domain::check_domain [file join $::cases $name.v] $::liberty {*}$args] 1
}

proc report {name args} {
    join [lindex [domain::check_domain [file join $::cases $name.v] $::liberty {*}$args] 0] \n
}

# at the limit of no foreign pin
test domain-1 {shifters alone on the 1.2 V nets, with tap and filler, pass} {
    list [foreign clean enable_core clock_core] [report clean enable_core clock_core]
} {0 {}}

test domain-2 {one 3.3 V inverter input on a 1.2 V net is one foreign pin} {
    report extra_load enable_core
} {foreign stray_load/A cell INVHV_X1 net enable_core: input pin on the 1.2 V net of the port enable_core}

# A buffer between port and shifter counts twice: its input on the 1.2 V net, and the shifter's data pin behind it.
test domain-3 {a buffer between port and shifter gives its input and the shifter's data pin} {
    list [foreign buffered enable_core] [report buffered enable_core]
} {2 {foreign input1/A cell BUFHV_X2 net enable_core: input pin on the 1.2 V net of the port enable_core
foreign shift_enable/A cell LSCONV_X1 net net1: level-shifter data pin on a net that joins no 1.2 V port}}

# shifter inputs from elsewhere
test domain-4 {a shifter driven by a 3.3 V inverter fails} {
    report logic_driven enable_core
} {foreign shift_again/A cell LSLC_X1 net enable_n: level-shifter data pin on a net that joins no 1.2 V port}

test domain-5 {a shifter tied to a constant fails} {
    report constant enable_core
} {foreign shift_spare/A cell LSLC_X1 net 1'b0: level-shifter data pin on a net that joins no 1.2 V port}

test domain-6 {a shifter whose data pin is left open fails} {
    report unconnected enable_core
} {foreign shift_spare/A cell LSLC_X1 net (unconnected): level-shifter data pin with no net}

test domain-7 {a shifter on an input left out of the 1.2 V ports fails, beside the extra load} {
    report first_bad enable_core
} {foreign shift_reset/A cell LSCONV_X1 net reset_core: level-shifter data pin on a net that joins no 1.2 V port
foreign stray_load/A cell INVHV_X1 net enable_core: input pin on the 1.2 V net of the port enable_core}

# nets joined by assign
test domain-8 {a 1.2 V net is followed through two assigns to its shifter} {
    foreign assign_clean enable_core
} 0

test domain-9 {a load behind two assigns written after their use fails} {
    report assign_load enable_core
} {foreign stray_load/A cell INVHV_X1 net far_side: input pin on the 1.2 V net of the port enable_core}

test domain-10 {an output port assigned from a 1.2 V net fails} {
    report assign_port enable_core
} {foreign port enable_echo net enable_echo: output port on the 1.2 V net of the port enable_core}

test domain-11 {a constant assigned onto a 1.2 V net fails} {
    report assign_constant enable_core
} {foreign constant 1'b0 net enable_core: constant on the 1.2 V net of the port enable_core}

# Two 1.2 V ports on one net are both counted, as neither is the net's own driver.
test domain-12 {two 1.2 V ports joined by assign are two foreign pins} {
    foreign two_ports_joined enable_core reset_core
} 2

test domain-13 {a 3.3 V input port joined to a 1.2 V port is one foreign pin} {
    report two_ports_joined enable_core
} {foreign port reset_core net reset_core: input port on the 1.2 V net of the port enable_core}

# order of ports
test domain-14 {the extra load is found on the first of two 1.2 V ports} {
    report first_bad enable_core reset_core
} {foreign stray_load/A cell INVHV_X1 net enable_core: input pin on the 1.2 V net of the port enable_core}

test domain-15 {the extra load is found on the second of two 1.2 V ports} {
    report second_bad enable_core reset_core
} {foreign stray_load/A cell INVHV_X1 net reset_core: input pin on the 1.2 V net of the port reset_core}

# escaped names and buses
test domain-16 {a whole bus by its name and an escaped port pass} {
    foreign escaped_bus level_core mode\[0\]
} 0

test domain-17 {the first bit alone leaves the shifter of the second bit} {
    report escaped_bus level_core\[0\] \\mode\[0\]
} {foreign u_in/shift[1]/A cell LSLC_X1 net level_core[1]: level-shifter data pin on a net that joins no 1.2 V port}

test domain-18 {the second bit alone leaves the shifter of the first bit} {
    report escaped_bus level_core\[1\] mode\[0\]
} {foreign u_in/shift[0]/A cell LSLC_X1 net level_core[0]: level-shifter data pin on a net that joins no 1.2 V port}

test domain-19 {an extra load on one bus bit is named by its escaped instance} {
    report escaped_load level_core
} {foreign u_in/stray[1]/A cell INVHV_X1 net level_core[1]: input pin on the 1.2 V net of the port level_core[1]}

test domain-20 {a port bit just past the bus fails} -body {
    foreign escaped_bus level_core\[2\] mode\[0\]
} -returnCodes error -result {the netlist has no port level_core[2]}

test domain-21 {a connection to a bit just past the bus fails} -body {
    foreign bit_past_range level_core
} -returnCodes error -match glob -result {*bit_past_range.v:8: no bit 2 in the bus at 'level_core'}

# inputs that cannot be read
test domain-22 {a missing netlist fails} -body {
    foreign does_not_exist enable_core
} -returnCodes error -match glob -result {cannot read *does_not_exist.v}

test domain-23 {an empty netlist fails} -body {
    foreign empty enable_core
} -returnCodes error -match glob -result {*expected 'module' at the end of the file}

test domain-24 {a missing comma between connections fails} -body {
    foreign garbled enable_core
} -returnCodes error -match glob -result {*garbled.v:7: expected ')' at '.'}

test domain-25 {a netlist cut before endmodule fails} -body {
    foreign truncated enable_core
} -returnCodes error -match glob -result {*no endmodule at the end of the file}

test domain-26 {a statement of another kind fails} -body {
    foreign unparsed enable_core
} -returnCodes error -match glob -result {*unparsed.v:5: cannot read the statement at 'reg'}

test domain-27 {connections by position fail} -body {
    foreign positional enable_core
} -returnCodes error -match glob -result {*positional.v:6: expected '.' at 'enable_core'}

test domain-28 {a net that is not declared fails} -body {
    foreign undeclared enable_core
} -returnCodes error -match glob -result {*undeclared.v:6: a net that is not declared at 'enable_cor'}

test domain-29 {a cell that the Liberty lacks fails} -body {
    foreign unknown_cell enable_core
} -returnCodes error -match glob -result {*unknown_cell.v:10: the Liberty has no cell DLYHV_X1 (instance delay)}

test domain-30 {a pin that the cell lacks fails} -body {
    foreign unknown_pin enable_core
} -returnCodes error -match glob -result {*unknown_pin.v:6: LSCONV_X1 has no pin Y (instance shift_enable)}

test domain-31 {a 1.2 V port that the netlist lacks fails} -body {
    foreign clean enable_core standby_core
} -returnCodes error -result {the netlist has no port standby_core}

test domain-32 {an output named as a 1.2 V port fails} -body {
    foreign clean enable
} -returnCodes error -result {enable is an output, not an input port}

test domain-33 {a missing Liberty fails} -body {
    domain::check_domain [file join $cases clean.v] [file join $cases absent.lib] enable_core
} -returnCodes error -match glob -result {cannot read *absent.lib}

test domain-34 {a level shifter with no data pin in the Liberty fails} -body {
    domain::check_domain [file join $cases clean.v] [file join $cases no_shifter_data_pin.lib] enable_core
} -returnCodes error -match glob -result {*has no level_shifter_data_pin}

# command line
test domain-35 {the command exits 0 with the count last, and 2 with no count when it cannot run} -body {
    set script [file join [file dirname [info script]] .. scripts domain.tcl]
    set results {}
    foreach {name ports} {clean {enable_core clock_core} buffered enable_core unknown_cell enable_core clean {}} {
        set channel [open |[list tclsh $script [file join $cases $name.v] $liberty {*}$ports 2>@1]]
        set output [read -nonewline $channel]
        set code 0
        if {[catch {close $channel} message options]} {
            set code [lindex [dict get $options -errorcode] end]
        }
        lappend results [list $code [regexp -all -line {^foreign_pins = } $output] [lindex [split $output \n] end]]
    }
    join $results \n
} -match glob -result {0 1 {foreign_pins = 0}
0 1 {foreign_pins = 2}
2 0 {domain: *unknown_cell.v:10: the Liberty has no cell DLYHV_X1 (instance delay)}
2 0 {usage: tclsh scripts/domain.tcl NETLIST LIBERTY PORT...; a PORT is one bit, vin\[3\], or a whole bus by its name, vin}}
