source [file join [file dirname [file normalize [info script]]] libparse.tcl]
source [file join [file dirname [file normalize [info script]]] pins.tcl]

# printed table points, input transition in ns and load in pF
set timing_points {{0.1 0.01} {0.5 0.1}}

# the kit's cell set beside each of the project's in the comparison study
set kit_partners {INVHV_X1 sg13g2_inv_1 BUFHV_X2 sg13g2_buf_2 LSLC_X1 sg13g2_LevelUp LSCONV_X1 sg13g2_LevelUp}

# expected Liberty units
set liberty_units {time_unit 1ns capacitive_load_unit {1 pf} leakage_power_unit 1pW voltage_unit 1V}

# three significant figures, no exponent
proc significant {value} {
    if {![is_number $value]} {
        error "not a number: $value"
    }
    set rounded [format %.3g $value]
    if {$rounded == 0} {
        return 0
    }
    set places [expr {2 - int(floor(log10(abs($rounded))))}]
    if {$places > 0} {
        return [format %.${places}f $rounded]
    }
    format %.0f $rounded
}

proc trimmed_number {value places} {
    set text [format %.${places}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc number_attribute {group key} {
    set value [attribute $group $key]
    if {![is_number $value]} {
        error "the attribute $key of [lindex $group 0] ([lindex $group 1]) is no number: $value"
    }
    return $value
}

proc has_attribute {group key} {
    expr {[lsearch -index 0 -exact [lindex $group 2] $key] >= 0}
}

proc true_attribute {group key} {
    expr {[has_attribute $group $key] && [attribute $group $key] eq "true"}
}

# one corner's library
proc read_corner_library {path} {
    global liberty_units
    if {[catch {read_liberty $path} library]} {
        if {[string first $path $library] < 0} {
            set library "$path: $library"
        }
        error $library
    }
    set name [lindex $library 1]
    if {![regexp {^tulsync_(.+)$} $name -> corner]} {
        error "$path: the library $name is not named tulsync_CORNER"
    }
    set conditions [group_named $library operating_conditions $corner]

    dict for {key unit} $liberty_units {
        if {[string tolower [attribute $library $key]] ne [string tolower $unit]} {
            error "$path: $key is [attribute $library $key], not $unit"
        }
    }

    set supplies [dict create]
    foreach pair [lindex $library 2] {
        lassign $pair key value
        if {$key ne "voltage_map"} {
            continue
        }
        lassign $value supply volts
        if {[llength $value] != 2 || ![is_number $volts]} {
            error "$path: garbled voltage_map ($value)"
        }
        dict set supplies $supply $volts
    }

    # thresholds in percent of the swing
    set thresholds [dict create]
    foreach {label key} {delay_in input_threshold_pct delay_out output_threshold_pct lower slew_lower_threshold_pct upper slew_upper_threshold_pct} {
        set rise [number_attribute $library ${key}_rise]
        set fall [number_attribute $library ${key}_fall]
        if {$rise != $fall} {
            error "$path: ${key}_rise is $rise but ${key}_fall is $fall"
        }
        dict set thresholds $label [format %g $rise]
    }

    dict create name $corner library $library supplies $supplies \
        temperature [number_attribute $conditions temperature] voltage [number_attribute $conditions voltage] \
        thresholds $thresholds
}

# pins, directions and functions
proc pin_signature {cell} {
    set signature {}
    foreach pin [groups_of $cell pin] {
        set direction [attribute $pin direction]
        set function [expr {[has_attribute $pin function] ? [attribute $pin function] : ""}]
        lappend signature [list [lindex $pin 1] $direction $function]
    }
    foreach pin [groups_of $cell pg_pin] {
        lappend signature [list [lindex $pin 1] [attribute $pin pg_type] [attribute $pin voltage_name]]
    }
    return $signature
}

# power or ground, from the pg_type
proc supply_use {name pin} {
    set type [attribute $pin pg_type]
    if {![regexp {_(power|ground)$} $type -> use]} {
        error "$name: the pg_pin [lindex $pin 1] has the pg_type $type, which the datasheet does not print"
    }
    return $use
}

proc markdown_heading {columns} {
    set lines [list "| [join $columns { | }] |"]
    lappend lines "|[string repeat ---| [llength $columns]]"
    join $lines \n
}

proc markdown_row {cells} {
    return "| [join $cells { | }] |"
}

proc spoken_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# output arcs as {from to group}
proc timing_arcs {cell outputs} {
    set arcs {}
    foreach pin $outputs {
        foreach timing [groups_of [group_named $cell pin $pin] timing] {
            lappend arcs [list [attribute $timing related_pin] $pin $timing]
        }
    }
    return $arcs
}

# leakage of a cell without states
proc leakage_sentence {name corner_names values} {
    set texts [lmap value $values {significant $value}]
    if {[llength [lsort -unique $texts]] == 1} {
        return "The cell_leakage_power of $name is [lindex $texts 0] pW at every corner."
    }
    set parts [lmap text $texts corner $corner_names {string cat "$text pW at $corner"}]
    return "The cell_leakage_power of $name is [spoken_list $parts]."
}

# one entry of each named table of a group at a point, in thousandths of Liberty's unit, three figures
proc point_entries {group kinds slew load what} {
    set entries {}
    foreach kind $kinds {
        set table [groups_of $group $kind]
        if {[llength $table] != 1} {
            error "$what: [llength $table] $kind tables"
        }
        if {[catch {table_entry [lindex $table 0] $slew $load} value]} {
            error "$what: $value"
        }
        lappend entries [significant [expr {$value * 1000}]]
    }
    return $entries
}

# internal_power groups of the outputs as {pin related_pin related_pg_pin group}
proc power_groups {cell outputs} {
    set found {}
    foreach pin $outputs {
        foreach power [groups_of [group_named $cell pin $pin] internal_power] {
            set supply [expr {[has_attribute $power related_pg_pin] ? [attribute $power related_pg_pin] : ""}]
            lappend found [list $pin [attribute $power related_pin] $supply $power]
        }
    }
    return $found
}

# The keys of the first corner, which must differ from each other and be the same at every corner.
proc same_at_every_corner {keys corner_names twice other} {
    set first [lindex $keys 0]
    if {[llength [lsort -unique $first]] != [llength $first]} {
        error "$twice at [lindex $corner_names 0]"
    }
    foreach corner_keys [lrange $keys 1 end] corner [lrange $corner_names 1 end] {
        if {$corner_keys ne $first} {
            error "$other at $corner than at [lindex $corner_names 0]"
        }
    }
    return $first
}

proc energy_lines {name cells corner_names outputs} {
    global timing_points
    set all [lmap cell $cells {power_groups $cell $outputs}]
    set keys [same_at_every_corner [lmap groups $all {lmap group $groups {lrange $group 0 2}}] $corner_names \
        "$name has two internal_power groups for one arc and supply" "$name has other internal_power groups"]
    set lines [list "" "## Energy" ""]
    if {$keys eq {}} {
        lappend lines "Liberty gives $name no internal energy."
        return $lines
    }
    lappend lines "Internal energy is the energy that one output edge draws from a supply, less the C V\u00b2 of the loads it charges and less leakage."
    set carriers [lsort -unique [lmap key $keys {lindex $key 0}]]
    set others [lmap pin $outputs {if {$pin in $carriers} continue; set pin}]
    if {$others ne {}} {
        lappend lines "One edge of the input switches every output, so its whole energy stands on the arcs of [spoken_list $carriers] and those of [spoken_list $others] carry none. A tool that sums the arcs then counts it once."
    }
    foreach arc [lsort -unique [lmap key $keys {lrange $key 0 1}]] {
        lassign $arc to from
        lappend lines "" "### $from to $to" ""
        lappend lines [markdown_heading {Corner Supply {Input transition (ns)} {Load (pF)} {Rise energy (fJ)} {Fall energy (fJ)}}]
        foreach groups $all corner $corner_names {
            foreach group $groups {
                lassign $group pin related supply power
                if {$pin ne $to || $related ne $from} {
                    continue
                }
                foreach point $timing_points {
                    lassign $point slew load
                    set row [list $corner $supply $slew $load]
                    lappend row {*}[point_entries $power {rise_power fall_power} $slew $load "$name, energy of $to from $from on $supply at $corner"]
                    lappend lines [markdown_row $row]
                }
            }
        }
    }
    return $lines
}

# the figures of the comparison study, as study/kit_compare/compare.tcl writes them
proc read_kit_figures {path} {
    set text [figures_file $path]
    if {![dict exists $text shifters] || ![dict exists $text logic]} {
        error "$path holds no comparison figures"
    }
    return $text
}

# a file of Tcl key and value pairs with comment lines, as the project's generators write them
proc figures_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all -line {^#.*$} $text {} text
    if {[catch {dict size $text} size] || $size == 0} {
        error "$path holds no figures"
    }
    return $text
}

proc kit_figure {figures path} {
    if {![dict exists $figures {*}$path]} {
        error "the comparison figures have no [join $path /]"
    }
    set value [dict get $figures {*}$path]
    if {![is_number $value]} {
        error "the comparison figure [join $path /] is no number: $value"
    }
    return $value
}

proc kit_lines {name corner_names kit} {
    global kit_partners
    if {$kit eq {} || ![dict exists $kit_partners $name]} {
        return {}
    }
    set partner [dict get $kit_partners $name]
    set lines [list "" "## Beside the kit's cells" ""]
    if {[dict exists $kit shifters [lindex $corner_names 0] $name]} {
        lappend lines "The study Comparison with the kit's cells runs $name and the kit's $partner in one bench, which make runs before it writes this datasheet. A is driven by a straight edge of 0.1 ns from 20% to 80% of VDDL, every output carries 10 fF, and delays and transitions are those of A to X. Energy is drawn over one cycle of A, the loads' C V\u00b2 and leakage included. The standby current is that of each held state with VDDL and A at 0 V, and the lowest VDDL is found by bisection at the corner's VDDH and temperature. $partner is the kit's schematic netlist without parasitics, and its area is the extent of its layout, which has no cell boundary." ""
        lappend lines [markdown_heading [list Corner Cell "Area (um\u00b2)" {tPLH (ps)} {tPHL (ps)} {Rise (ps)} {Fall (ps)} {VDDH energy (fJ)} {VDDL energy (fJ)} {X high, standby (nA)} {X low, standby (nA)} {Lowest VDDL (V)}]]
        foreach corner $corner_names {
            foreach cell [list $name $partner] {
                set row [list $corner $cell]
                foreach {key scale} {area_um2 1 tplh_ns 1000 tphl_ns 1000 rise_ns 1000 fall_ns 1000 energy_vddh_fj 1 energy_vddl_fj 1 standby_high_na 1 standby_low_na 1 vddl_min_v 1} {
                    lappend row [significant [expr {[kit_figure $kit [list shifters $corner $cell $key]] * $scale}]]
                }
                lappend lines [markdown_row $row]
            }
        }
        lappend lines "" "$partner has no keeper. With VDDL off, the low node of its latch floats, and with X held high it drives the gate of the output stage, whose current the table gives."
        return $lines
    }
    set volts [lmap cell [list $name $partner] {kit_figure $kit [list logic $cell supply_v]}]
    lappend lines "The study Comparison with the kit's cells reads $name and the kit's $partner from the typical Liberty of each library, at input transition 0.1 ns and load 0.01 pF, and interpolates the kit's tables, which lack that point. $name runs at [format %g [lindex $volts 0]] V on sg13_hv devices and $partner at [format %g [lindex $volts 1]] V on sg13_lv devices, so energy alone differs by the square of the supplies, a factor of [format %.1f [expr {pow([lindex $volts 0] / [lindex $volts 1], 2)}]], before any difference of capacitance." ""
    lappend lines [markdown_heading [list Cell {Supply (V)} "Area (um\u00b2)" {A capacitance (fF)} {Rise delay (ps)} {Fall delay (ps)} {Rise transition (ps)} {Fall transition (ps)} {Internal energy (fJ)} {Leakage (pW)}]]
    foreach cell [list $name $partner] {
        set row [list $cell]
        foreach {key scale} {supply_v 1 area_um2 1 capacitance_pf 1000 rise_ns 1000 fall_ns 1000 rise_transition_ns 1000 fall_transition_ns 1000 energy_pj 1000 leakage_pw 1} {
            lappend row [significant [expr {[kit_figure $kit [list logic $cell $key]] * $scale}]]
        }
        lappend lines [markdown_row $row]
    }
    return $lines
}

# the results of the specification's rows, as scripts/spec_figures.tcl writes them from a signoff report
proc read_spec_figures {path} {
    set text [figures_file $path]
    dict for {row fields} $text {
        foreach key {status text about} {
            if {[catch {dict exists $fields $key} present] || !$present} {
                error "$path: the row $row has no $key"
            }
        }
    }
    return $text
}

proc spec_lines {name spec} {
    set prefix [string tolower $name]_
    set rows [dict filter $spec key $prefix*]
    if {[dict size $rows] == 0} {
        return {}
    }
    set lines [list "" "## Specification rows" ""]
    lappend lines "signoff's spec check runs the benches of the specification's rows on the extracted netlist at every locked corner, and at the temperatures, supplies and mismatch samples that a row names. Each result below is the worst of its row in the signoff run of this commit, with the condition where it fell, as doc/datasheets/spec_figures.tcl records it and make test holds it." ""
    lappend lines [markdown_heading {Row {What it judges} Result}]
    dict for {row fields} $rows {
        lappend lines [markdown_row [list $row [dict get $fields about] "[dict get $fields status], [dict get $fields text]"]]
    }
    return $lines
}

proc datasheet_text {name corners macro sources {kit {}} {spec {}}} {
    global site_width timing_points
    set cells [lmap corner $corners {group_named [dict get $corner library] cell $name}]
    set corner_names [lmap corner $corners {dict get $corner name}]
    set first [lindex $cells 0]

    # same pins at every corner
    set signature [pin_signature $first]
    foreach cell [lrange $cells 1 end] corner [lrange $corner_names 1 end] {
        if {[pin_signature $cell] ne $signature} {
            error "$name has other pins at $corner than at [lindex $corner_names 0]"
        }
    }

    lassign [dict get $macro size] width height
    if {$width eq {}} {
        error "$name has no SIZE in the LEF"
    }

    set inputs {}
    set outputs {}
    foreach pin [groups_of $first pin] {
        switch -- [attribute $pin direction] {
            input {lappend inputs [lindex $pin 1]}
            output {lappend outputs [lindex $pin 1]}
            default {error "$name: the pin [lindex $pin 1] has the direction [attribute $pin direction], which the datasheet does not print"}
        }
    }

    set lines [list "<!-- Generated by scripts/datasheet.tcl from [dict get $sources lef] and the Liberty files [spoken_list [dict get $sources libraries]]. Rebuild with make and copy with make views; do not edit. -->" "" "# $name" ""]

    # function
    set shifter [true_attribute $first is_level_shifter]
    if {$outputs ne {} && $shifter} {
        set functions [lmap pin $outputs {string cat "$pin = [attribute [group_named $first pin $pin] function]"}]
        set noun [expr {[llength $functions] > 1 ? "functions" : "function"}]
        set levels [lsort -unique [lmap pin $inputs {attribute [group_named $first pin $pin] input_signal_level}]]
        set powers [lsort -unique [lmap pin $outputs {attribute [group_named $first pin $pin] related_power_pin}]]
        lappend lines "$name is a level shifter from [spoken_list $levels] to [spoken_list $powers] with the $noun [spoken_list $functions]."
        lassign [attribute $first input_voltage_range] low high
        lassign [attribute $first output_voltage_range] out_low out_high
        lappend lines "Its [expr {[llength $inputs] > 1 ? "inputs swing" : "input swings"}] from VSS to [spoken_list $levels], [format %g $low] V to [format %g $high] V, and its outputs from VSS to [spoken_list $powers], [format %g $out_low] V to [format %g $out_high] V."
    } elseif {$outputs ne {}} {
        set functions [lmap pin $outputs {string cat "$pin = [attribute [group_named $first pin $pin] function]"}]
        set noun [expr {[llength $functions] > 1 ? "functions" : "function"}]
        lappend lines "$name is a logic cell with the $noun [spoken_list $functions]."
    } else {
        if {[true_attribute $first is_filler_cell]} {
            lappend lines "$name is a filler cell with no signal pins."
        } elseif {[has_attribute $first cell_footprint] && [attribute $first cell_footprint] eq "tap"} {
            set power [lmap pin [groups_of $first pg_pin] {if {[attribute $pin pg_type] ne "primary_power"} continue; lindex $pin 1}]
            set ground [lmap pin [groups_of $first pg_pin] {if {[attribute $pin pg_type] ne "primary_ground"} continue; lindex $pin 1}]
            lappend lines "$name is a well tap. It ties the NWell to [spoken_list $power] and the substrate to [spoken_list $ground] and has no signal pins."
        } else {
            error "$name has no signal pins and is neither a tap nor a filler cell"
        }
    }
    if {[true_attribute $first dont_use] && $shifter} {
        lappend lines "" "Liberty marks it dont_use, so that a mapper never takes it for a buffer. A design instantiates it by name."
    } elseif {[true_attribute $first dont_use]} {
        lappend lines "" "Liberty marks it dont_use."
    }

    # size
    set sites [trimmed_number [expr {double($width) / $site_width}] 3]
    set noun [expr {$sites == 1 ? "site" : "sites"}]
    set area [expr {$width * $height / 1e6}]
    lappend lines "" "## Size" ""
    lappend lines [markdown_heading {Item Value}]
    lappend lines [markdown_row [list width "[trimmed_number [expr {$width / 1000.0}] 3] um, $sites $noun of [trimmed_number [expr {$site_width / 1000.0}] 3] um"]]
    lappend lines [markdown_row [list height "[trimmed_number [expr {$height / 1000.0}] 3] um"]]
    lappend lines [markdown_row [list area "[trimmed_number $area 6] um\u00b2"]]

    # corners
    set supplies [lmap pin [groups_of $first pg_pin] {lindex $pin 1}]
    lappend lines "" "## Corners" ""
    lappend lines [markdown_heading [list Corner {*}[lmap supply $supplies {string cat "$supply (V)"}] "Temperature (\u00b0C)"]]
    foreach corner $corners cell $cells {
        set row [list [dict get $corner name]]
        set powers {}
        foreach pin [groups_of $cell pg_pin] {
            set voltage_name [attribute $pin voltage_name]
            if {![dict exists $corner supplies $voltage_name]} {
                error "[dict get $corner name] has no voltage_map for $voltage_name, which $name uses"
            }
            set volts [dict get $corner supplies $voltage_name]
            lappend row [format %.2f $volts]
            if {[attribute $pin pg_type] eq "primary_power"} {
                lappend powers $volts
            }
        }
        if {[lsearch -real $powers [dict get $corner voltage]] < 0} {
            error "the operating_conditions voltage [dict get $corner voltage] of [dict get $corner name] is no primary power supply of $name"
        }
        lappend row [format %g [dict get $corner temperature]]
        lappend lines [markdown_row $row]
    }

    # ports
    lappend lines "" "## Ports" ""
    set columns {Port Direction Supply}
    if {$inputs ne {}} {
        lappend columns {*}[lmap corner $corner_names {string cat "$corner (fF)"}]
    }
    lappend lines [markdown_heading $columns]
    foreach pin [concat $inputs $outputs] {
        set group [group_named $first pin $pin]
        set row [list $pin [attribute $group direction] "[attribute $group related_power_pin], [attribute $group related_ground_pin]"]
        foreach cell $cells {
            if {$pin in $inputs} {
                lappend row [significant [expr {[number_attribute [group_named $cell pin $pin] capacitance] * 1000}]]
            } elseif {$inputs ne {}} {
                lappend row ""
            }
        }
        lappend lines [markdown_row $row]
    }
    foreach pin [groups_of $first pg_pin] {
        set row [list [lindex $pin 1] [supply_use $name $pin] [string map {_ " "} [attribute $pin pg_type]]]
        if {$inputs ne {}} {
            lappend row {*}[lrepeat [llength $cells] ""]
        }
        lappend lines [markdown_row $row]
    }

    # timing
    lappend lines "" "## Timing" ""
    foreach pin $inputs {
        if {[groups_of [group_named $first pin $pin] timing] ne {}} {
            error "$name: the input $pin has timing groups, which the datasheet does not print"
        }
    }
    set timings [lmap cell $cells {timing_arcs $cell $outputs}]
    set arcs [same_at_every_corner [lmap corner_timings $timings {lmap arc $corner_timings {lrange $arc 0 1}}] $corner_names \
        "$name has two arcs between the same pins" "$name has other arcs"]
    if {$arcs eq {}} {
        lappend lines "$name has no timing arcs."
    } else {
        set thresholds [dict get [lindex $corners 0] thresholds]
        foreach corner [lrange $corners 1 end] {
            if {[dict get $corner thresholds] ne $thresholds} {
                error "[dict get $corner name] has other delay or slew thresholds than [lindex $corner_names 0]"
            }
        }
        lappend lines "A delay runs from [dict get $thresholds delay_in]% of the input swing to [dict get $thresholds delay_out]% of the output swing, and a transition from [dict get $thresholds lower]% to [dict get $thresholds upper]% of the output swing."
        set index 0
        foreach arc $arcs {
            lassign $arc from to
            set first_timing [lindex $timings 0 $index 2]
            lappend lines "" "### $from to $to" ""
            lappend lines "The arc is [string map {_ " "} [attribute $first_timing timing_sense]] and [string map {_ " "} [attribute $first_timing timing_type]]." ""
            lappend lines [markdown_heading {Corner {Input transition (ns)} {Load (pF)} {Rise delay (ps)} {Fall delay (ps)} {Rise transition (ps)} {Fall transition (ps)}}]
            foreach corner_timings $timings corner $corner_names {
                set timing [lindex $corner_timings $index 2]
                foreach point $timing_points {
                    lassign $point slew load
                    set row [list $corner $slew $load]
                    lappend row {*}[point_entries $timing {cell_rise cell_fall rise_transition fall_transition} $slew $load "$name, arc from $from to $to at $corner"]
                    lappend lines [markdown_row $row]
                }
            }
            incr index
        }
    }

    # energy
    if {$outputs ne {}} {
        lappend lines {*}[energy_lines $name $cells $corner_names $outputs]
    }

    # leakage
    lappend lines "" "## Leakage" ""
    set states [lmap group [groups_of $first leakage_power] {list [attribute $group when] [attribute $group related_pg_pin]}]
    if {[llength [lsort -unique $states]] != [llength $states]} {
        error "$name has two leakage_power groups for one state at [lindex $corner_names 0]"
    }
    foreach cell $cells corner $corner_names {
        set count [llength [groups_of $cell leakage_power]]
        if {$count != [llength $states]} {
            error "$name has $count leakage states at $corner but [llength $states] at [lindex $corner_names 0]"
        }
    }
    set totals [lmap cell $cells {number_attribute $cell cell_leakage_power}]
    if {$states eq {}} {
        lappend lines [leakage_sentence $name $corner_names $totals]
    } else {
        lappend lines [markdown_heading [list State Supply {*}[lmap corner $corner_names {string cat "$corner (pW)"}]]]
        set rows [lmap state $states {list "`[lindex $state 0]`" [lindex $state 1]}]
        foreach cell $cells corner $corner_names {
            set values [dict create]
            foreach group [groups_of $cell leakage_power] {
                dict set values [list [attribute $group when] [attribute $group related_pg_pin]] [number_attribute $group value]
            }
            set index 0
            foreach state $states {
                if {![dict exists $values $state]} {
                    error "$name has no leakage_power for the state [lindex $state 0] on [lindex $state 1] at $corner"
                }
                lset rows $index end+1 [significant [dict get $values $state]]
                incr index
            }
        }
        foreach row $rows {
            lappend lines [markdown_row $row]
        }
        lappend lines [markdown_row [list cell_leakage_power {} {*}[lmap total $totals {significant $total}]]]
    }
    if {$shifter} {
        set levels [lsort -unique [lmap pin $inputs {attribute [group_named $first pin $pin] input_signal_level}]]
        set powers [lsort -unique [lmap pin $outputs {attribute [group_named $first pin $pin] related_power_pin}]]
        lappend lines "" "The table above holds the leakage with [spoken_list $levels] on. With [spoken_list $levels] and the [expr {[llength $inputs] > 1 ? "inputs" : "input"}] at 0 V the cell keeps its last state, and each held state draws from [spoken_list $powers] the standby leakage below (Liberty attributes standby_leakage_x_high and standby_leakage_x_low)." ""
        lappend lines [markdown_heading [list {Held state} Supply {*}[lmap corner $corner_names {string cat "$corner (pW)"}]]]
        foreach state {high low} {
            set row [list "[lindex $outputs 0] $state" [spoken_list $powers]]
            foreach cell $cells {
                lappend row [significant [number_attribute $cell standby_leakage_x_$state]]
            }
            lappend lines [markdown_row $row]
        }
    }
    lappend lines {*}[spec_lines $name $spec]
    lappend lines {*}[kit_lines $name $corner_names $kit]
    return "[join $lines \n]\n"
}

proc write_datasheets {out lef libraries {kit_path {}} {spec_path {}}} {
    foreach path [list $lef {*}$libraries] {
        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read $path"
        }
    }
    set macros [read_lef $lef]
    set kit {}
    if {$kit_path ne {}} {
        set kit [read_kit_figures $kit_path]
    }
    set spec {}
    if {$spec_path ne {}} {
        set spec [read_spec_figures $spec_path]
    }

    set corners {}
    set names {}
    foreach path $libraries {
        set corner [read_corner_library $path]
        if {[dict get $corner name] in $names} {
            error "$path: the corner [dict get $corner name] is given twice"
        }
        lappend corners $corner
        lappend names [dict get $corner name]
    }

    # same cells in every library and in the LEF
    set owners [dict create]
    foreach corner $corners path $libraries {
        foreach cell [groups_of [dict get $corner library] cell] {
            if {![dict exists $owners [lindex $cell 1]]} {
                dict set owners [lindex $cell 1] [file tail $path]
            }
        }
    }
    set cell_names [dict keys $owners]
    if {$cell_names eq {}} {
        error "the Liberty files have no cell"
    }
    foreach name $cell_names {
        foreach corner $corners path $libraries {
            if {[catch {group_named [dict get $corner library] cell $name}]} {
                error "$path has no cell $name, which [dict get $owners $name] has"
            }
        }
        if {![dict exists $macros $name]} {
            error "$lef has no MACRO $name"
        }
    }

    # Make every text before writing the first file, so that an error leaves no partial set.
    set sources [dict create libraries [lmap path $libraries {file tail $path}] lef [file tail $lef]]
    set texts [dict create]
    foreach name $cell_names {
        dict set texts $name [datasheet_text $name $corners [dict get $macros $name] $sources $kit $spec]
    }

    file mkdir $out
    set written {}
    dict for {name text} $texts {
        set path [file join $out $name.md]
        set file [open $path w]
        fconfigure $file -encoding utf-8 -translation lf
        puts -nonewline $file $text
        close $file
        lappend written $path
    }
    return $written
}

if {[info script] eq $argv0} {
    set options [dict create -kit {} -spec {}]
    while {[dict exists $options [lindex $argv 0]]} {
        dict set options [lindex $argv 0] [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl ?-kit FIGURES? ?-spec RESULTS? OUT_FOLDER LEF LIB..."
        exit 1
    }
    if {[catch {write_datasheets [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end] [dict get $options -kit] [dict get $options -spec]} problem]} {
        puts stderr "datasheet: $problem"
        exit 1
    }
}
