set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corners.tcl]
source [file join $root scripts pins.tcl]
source [file join $root scripts settings.tcl]

proc read_figures {path} {
    if {![file readable $path]} {
        error "there are no figures $path; characterise first"
    }
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all -line {^#.*$} $text {} text
    if {[catch {dict size $text}] || ![dict exists $text arcs]} {
        error "$path is no set of figures"
    }
    return $text
}

proc number {value} {
    format %.6g $value
}

proc row_text {values scale} {
    join [lmap value $values {number [expr {$value * $scale}]}] ", "
}

proc table {indent name template slews loads rows scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 (\"[row_text $slews 1]\");" "$pad  index_2 (\"[row_text $loads 1]\");"
    set body [lmap row $rows {format {%s    "%s"} $pad [row_text $row $scale]}]
    lappend lines "$pad  values ( \\" "[join $body ", \\\n"] \\" "$pad  );" "$pad\}"
    join $lines \n
}

# a state as a Liberty condition, such as "A & !B"
proc condition {state} {
    join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] " & "
}

# the standby leakage of each held state, in W, from the figures that scripts/standby.tcl wrote
proc read_standby {path} {
    if {![file readable $path]} {
        error "there is no standby leakage $path; run scripts/standby.tcl first"
    }
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all -line {^#.*$} $text {} text
    if {[catch {dict size $text}] || ![dict exists $text standby]} {
        error "$path holds no standby leakage"
    }
    return $text
}

proc merged_leakage {settings figures} {
    if {![dict exists $figures input_leakage]} {
        error "the figures hold no leakage from the input source"
    }
    set states [dict get $figures leakage]
    set from [lindex [dict keys [dict get $settings inputs]] 0]
    set supply [dict get $settings inputs $from]
    dict for {state watts} [dict get $figures input_leakage] {
        if {![dict exists $states $state $supply]} {
            error "the figures hold input leakage of the state $state but no leakage from $supply"
        }
        dict set states $state $supply [expr {[dict get $states $state $supply] + $watts}]
    }
    return $states
}

proc cell_text {cell settings figures area corner {standby {}}} {
    set lines [list "  cell ($cell) \{" "    area : [number $area];"]
    lappend lines "    cell_footprint : \"[dict get $settings footprint]\";"
    if {![dict exists $settings arcs]} {
        lappend lines "    dont_touch : true;" "    dont_use : true;"
        if {[dict get $settings footprint] eq "fill"} {
            lappend lines "    is_filler_cell : true;"
        }
    }

    # A mapper that reads X = A would take a level shifter for a buffer, so it is never for the mapper.
    if {[dict exists $settings shifter]} {
        set shifter [dict get $settings shifter]
        lappend lines "    dont_use : true;" "    is_level_shifter : true;" "    level_shifter_type : [dict get $shifter type];"
        foreach name {input_range output_range} attribute {input_voltage_range output_voltage_range} {
            lassign [dict get $shifter $name] low high
            lappend lines "    $attribute ([number $low], [number $high]);"
        }
    }
    dict for {port value} [dict get $settings supplies] {
        set type [expr {$value == 0 ? "primary_ground" : "primary_power"}]
        lappend lines "    pg_pin ($port) \{" "      pg_type : $type;" "      voltage_name : $port;" "    \}"
    }
    set ground [lindex [dict keys [dict filter [dict get $settings supplies] value 0]] 0]
    if {![dict exists $settings arcs]} {
        lappend lines "    cell_leakage_power : 0;" "  \}"
        return [join $lines \n]
    }

    # leakage of each state, in pW, the input source's share on the input pin's own supply
    set total 0.0
    set states [merged_leakage $settings $figures]
    dict for {state sources} $states {
        dict for {port watts} $sources {
            set total [expr {$total + $watts}]
        }
    }
    lappend lines "    cell_leakage_power : [number [expr {$total / [dict size $states] * 1e12}]];"
    dict for {state sources} $states {
        dict for {port watts} $sources {
            lappend lines "    leakage_power () \{" "      value : [number [expr {$watts * 1e12}]];" \
                "      when : \"[condition $state]\";" "      related_pg_pin : $port;" "    \}"
        }
    }
    if {$standby ne {}} {
        foreach state {high low} {
            lappend lines "    standby_leakage_x_$state : [number [expr {[dict get $standby standby $state] * 1e12}]];"
        }
    }

    # inputs, capacitance in pF
    set slews [dict get $figures slews]
    set loads [dict get $figures loads]
    dict for {pin supply} [dict get $settings inputs] {
        set capacitance [dict get $figures capacitance $pin]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "    pin ($pin) \{" "      direction : input;" "      related_power_pin : $supply;" "      related_ground_pin : $ground;"
        if {[dict exists $settings shifter]} {
            lappend lines "      input_signal_level : $supply;" "      level_shifter_data_pin : true;"
        }
        lappend lines "      capacitance : [number [expr {($rise + $fall) / 2 * 1e12}]];" \
            "      rise_capacitance : [number [expr {$rise * 1e12}]];" "      fall_capacitance : [number [expr {$fall * 1e12}]];"
        lappend lines "      max_transition : [number [lindex $slews end]];" "    \}"
    }

    # outputs, times in ns and energies in pJ, the energy of each supply on one output's arcs only
    set energy [dict get $figures energy]
    dict for {pin supply} [dict get $settings outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;" "      function : \"[dict get $settings functions $pin]\";"
        lappend lines "      related_power_pin : $supply;" "      related_ground_pin : $ground;" "      max_capacitance : [number [lindex $loads end]];"
        dict for {arc tables} [dict get $figures arcs] {
            lassign $arc from to
            if {$to ne $pin} {
                continue
            }
            lappend lines "      timing () \{" "        related_pin : \"$from\";" "        timing_sense : [dict get $tables sense];" "        timing_type : combinational;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [table 8 $name delay_template_7x7 $slews $loads [dict get $tables $name] 1e9]
            }
            lappend lines "      \}"
        }
        if {$pin eq [dict get $energy pin]} {
            dict for {port tables} [dict get $energy supplies] {
                lappend lines "      internal_power () \{" "        related_pin : \"[dict get $energy related]\";" "        related_pg_pin : $port;"
                foreach name {rise_power fall_power} {
                    lappend lines [table 8 $name energy_template_7x7 $slews $loads [dict get $tables $name] 1e12]
                }
                lappend lines "      \}"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    join $lines \n
}

proc header {name corner slews loads {defines {}}} {
    set vdd [dict get $corner vdd]
    set defined [join [lmap attribute $defines {format "\n  define (%s, cell, float);" $attribute}] ""]
    subst {/* Generated by scripts/liberty.tcl from build/char, which scripts/characterize.tcl measured on the
   netlists that signoff extract writes. Rebuild with make and copy with make views; do not edit. */
library ($name) \{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : [dict get $corner temp];
  nom_voltage : $vdd;
  voltage_map (VDDH, $vdd);
  voltage_map (VDDL, [dict get $corner vddl]);
  voltage_map (VSS, 0);
  operating_conditions ([dict get $corner name]) \{
    process : 1;
    temperature : [dict get $corner temp];
    voltage : $vdd;
  \}
  default_operating_conditions : [dict get $corner name];
  default_max_transition : [number [lindex $slews end]];
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;$defined
  lu_table_template (delay_template_7x7) \{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("[row_text $slews 1]");
    index_2 ("[row_text $loads 1]");
  \}
  power_lut_template (energy_template_7x7) \{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("[row_text $slews 1]");
    index_2 ("[row_text $loads 1]");
  \}}
}

proc write_liberty {corner_name cells char_folder lef out} {
    set corner [locked_corner $corner_name]
    set macros [read_lef $lef]

    set texts {}
    set slews {}
    set defines {}
    foreach cell $cells {
        set settings [read_settings $cell]
        if {![dict exists $macros $cell]} {
            error "$lef has no MACRO $cell"
        }
        lassign [dict get $macros $cell size] width height
        set area [expr {$width * $height * 1e-6}]
        set figures {}
        if {[dict exists $settings arcs]} {
            set figures [read_figures [file join $char_folder $cell $corner_name.tcl]]
            if {[dict get $figures corner] ne $corner_name || [dict get $figures cell] ne $cell} {
                error "the figures for $cell at $corner_name hold another cell or corner"
            }
            if {$slews eq {}} {
                set slews [dict get $figures slews]
                set loads [dict get $figures loads]
            } elseif {$slews ne [dict get $figures slews] || $loads ne [dict get $figures loads]} {
                error "$cell was characterised on another grid"
            }
        }

        # The held states' leakage with VDDL off is an attribute of the library's own, declared in the header.
        set standby {}
        if {[dict exists $settings shifter]} {
            set standby [read_standby [file join $char_folder $cell standby_$corner_name.tcl]]
            if {[dict get $standby corner] ne $corner_name || [dict get $standby cell] ne $cell} {
                error "the standby leakage for $cell at $corner_name holds another cell or corner"
            }
            set defines {standby_leakage_x_high standby_leakage_x_low}
        }
        lappend texts [cell_text $cell $settings $figures $area $corner $standby]
    }
    if {$slews eq {}} {
        error "no cell with arcs among $cells"
    }

    file mkdir [file dirname $out]
    set file [open $out w]
    puts $file [header tulsync_$corner_name $corner $slews $loads $defines]
    puts $file [join $texts \n]
    puts $file "\}"
    close $file
}

if {[info script] eq $argv0} {
    lassign $argv corner out
    if {[catch {write_liberty $corner $env(CELLS) build/char lef/tulsync.lef $out} problem]} {
        puts stderr "liberty: $problem"
        exit 1
    }
}
