set kit_compare_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $kit_compare_root scripts waves.tcl]
source [file join $kit_compare_root scripts libparse.tcl]
source [file join $kit_compare_root scripts pins.tcl]
source [file join $kit_compare_root benches judge.tcl]
source [file join $kit_compare_root scripts bench.tcl]

# delay and 20 to 80 transition of one output edge, with every crossing inside the window
proc window_timing {times input output input_high output_high input_edge output_edge begin end} {
    set reference [crossing $times $input [expr {0.5 * $input_high}] $input_edge $begin]
    set arrival [crossing $times $output [expr {0.5 * $output_high}] $output_edge $begin]
    set levels [list [expr {0.2 * $output_high}] [expr {0.8 * $output_high}]]
    if {$output_edge eq "fall"} {
        set levels [lreverse $levels]
    }
    set first [crossing $times $output [lindex $levels 0] $output_edge $begin]
    set last [crossing $times $output [lindex $levels 1] $output_edge $first]
    foreach {what at} [list "the input's 50%" $reference "the output's 50%" $arrival "the output's [expr {$output_edge eq "rise" ? 80 : 20}]%" $last] {
        if {$at > $end} {
            error "$what crossing at [format %.6g $at] s lies past the window's end at [format %.6g $end] s"
        }
    }
    dict create delay [expr {$arrival - $reference}] transition [expr {$last - $first}]
}

# an output at its rail, within 2% of the swing
proc at_rail {times values at target swing name} {
    set level [value_at $times $values $at]
    if {abs($level - $target) > 0.02 * $swing} {
        error "$name is at [format %.3f $level] V, not at $target V, at [format %.4g $at] s"
    }
}

# energy drawn from one supply over a window, in fJ
proc drawn_energy {times current volts begin end} {
    expr {-$volts * [integral $times $current $begin $end] * 1e15}
}

# figures of one transient of a shifter
# The plan holds the start of A's rise and fall, and the energy window, which starts and ends with A low.
proc shifter_figures {waves plan vddl vddh outputs loads} {
    set times [dict get $waves time]
    set rise [dict get $plan rise]
    set fall [dict get $plan fall]
    set begin [dict get $plan begin]
    set end [dict get $plan end]

    # outputs at their rails before each edge and at the window's end
    dict for {output sense} $outputs {
        set values [dict get $waves $output]
        set low [expr {$sense eq "positive" ? 0 : $vddh}]
        set high [expr {$vddh - $low}]
        at_rail $times $values $begin $low $vddh "$output before A rises"
        at_rail $times $values $fall $high $vddh "$output before A falls"
        at_rail $times $values $end $low $vddh "$output at the window's end"
    }

    set a [dict get $waves a]
    set x [dict get $waves x]
    set up [window_timing $times $a $x $vddl $vddh rise rise $rise $fall]
    set down [window_timing $times $a $x $vddl $vddh fall fall $fall $end]
    set figures [dict create tplh_ns [expr {[dict get $up delay] * 1e9}] tphl_ns [expr {[dict get $down delay] * 1e9}] \
        rise_ns [expr {[dict get $up transition] * 1e9}] fall_ns [expr {[dict get $down transition] * 1e9}]]

    # A cycle charges every load once from VDDH, so less than that means a lost edge or a sign turned round.
    set high [drawn_energy $times [dict get $waves vddh] $vddh $begin $end]
    set low [drawn_energy $times [dict get $waves vddl] $vddl $begin $end]
    set charged 0.0
    dict for {output load} $loads {
        set charged [expr {$charged + $load * $vddh * $vddh * 1e15}]
    }
    if {$high <= $charged} {
        error "VDDH gave [format %.4g $high] fJ in a cycle, no more than the loads' C V2 of [format %.4g $charged] fJ"
    }
    if {$low <= 0} {
        error "VDDL gave [format %.4g $low] fJ in a cycle, which is not positive"
    }
    dict set figures energy_vddh_fj $high
    dict set figures energy_vddl_fj $low
    return $figures
}

# VDDH energy of the window's halves, split halfway, in fJ
proc half_energies {waves plan vddh} {
    set times [dict get $waves time]
    set begin [dict get $plan begin]
    set end [dict get $plan end]
    set middle [expr {($begin + $end) / 2}]
    if {$middle <= [dict get $plan rise] || $middle >= [dict get $plan fall]} {
        error "the window's middle at [format %.4g $middle] s does not lie between the edges of A"
    }
    set current [dict get $waves vddh]
    list [drawn_energy $times $current $vddh $begin $middle] [drawn_energy $times $current $vddh $middle $end]
}

# worst distance of the outputs from one held state, in percent of VDDH
proc hold_error {values state outputs vddh} {
    set worst 0.0
    dict for {output sense} $outputs {
        set share [expr {($state eq "high") == ($sense eq "positive") ? 1 : 0}]
        set level [value $values ${state}_$output]
        set worst [expr {max($worst, abs($level - $share * $vddh) / $vddh * 100)}]
    }
    return $worst
}

# the inner node farthest from its held level, with its volts and distance in percent of VDDH
proc farthest_node {values state levels vddh} {
    set farthest {}
    set worst -1.0
    dict for {node share} $levels {
        set volts [value $values ${state}_node_$node]
        set distance [expr {abs($volts - $share * $vddh) / $vddh * 100}]
        if {$distance > $worst} {
            set worst $distance
            set farthest [list $node $volts $distance]
        }
    }
    if {$farthest eq {}} {
        error "no inner node of the $state state"
    }
    return $farthest
}

# VDDH current, output hold error and farthest inner node of both held states at the operating point
proc standby_states {text outputs levels vddh} {
    set values [printed $text]
    set figures [dict create]
    foreach state {high low} {
        dict set figures $state current_na [expr {abs([value $values ${state}_current]) * 1e9}]
        dict set figures $state error_pct [hold_error $values $state $outputs $vddh]
        dict set figures $state x_v [value $values ${state}_x]
        dict set figures $state farthest [farthest_node $values $state [dict get $levels $state] $vddh]
    }
    return $figures
}

# lowest switching VDDL, refused where the search never left the bottom of its range
proc lowest_vddl {text} {
    set values [printed $text]
    if {[dict exists $values switched_step1] && [dict get $values switched_step1] == 1} {
        error "the shifter switches at the bottom of the range, [value $values vddl_step1] V, so the lowest VDDL lies below it"
    }
    dict get [vddl_min $values] vddl_min_v
}

# a figure that moves more than 1%, or a time more than 1 ps, between the step and half of it
proc step_moved {name stated halved} {
    set change [expr {abs($halved - $stated)}]
    if {$change > 0.01 * abs($stated)} {
        return 1
    }
    expr {[string match *_ns $name] && $change > 1e-3}
}

# the numbers of one index of a table
proc index_values {table key} {
    set values {}
    foreach word [split [lindex [attribute $table $key] 0] ,] {
        set word [string trim $word]
        if {![is_number $word]} {
            error "[lindex $table 0] has '$word' in $key, which is no number"
        }
        lappend values $word
    }
    return $values
}

# position of the grid interval that holds a value
proc grid_interval {grid value} {
    if {[llength $grid] < 2} {
        error "an index of [llength $grid] values has no interval"
    }
    if {$value < [lindex $grid 0] || $value > [lindex $grid end]} {
        error "$value lies outside the index from [lindex $grid 0] to [lindex $grid end]"
    }
    for {set index 0} {$index < [llength $grid] - 1} {incr index} {
        set low [lindex $grid $index]
        set high [lindex $grid [expr {$index + 1}]]
        if {$high <= $low} {
            error "the index does not rise at $low, $high"
        }
        if {$value <= $high} {
            return $index
        }
    }
}

proc table_number {table row column} {
    set word [string trim [lindex [split [lindex [attribute $table values] $row] ,] $column]]
    if {![is_number $word]} {
        error "[lindex $table 0] has '$word' in row $row, column $column, which is no number"
    }
    return $word
}

# a table's value at an input transition and a load, with how it was found
# A point on the grid is read as it stands. Between grid points the value is bilinear in the four neighbours.
proc table_value {table slew load} {
    set slews [index_values $table index_1]
    set loads [index_values $table index_2]
    if {[lsearch -real $slews $slew] >= 0 && [lsearch -real $loads $load] >= 0} {
        return [list [table_entry $table $slew $load] grid]
    }
    set row [grid_interval $slews $slew]
    set column [grid_interval $loads $load]
    set s0 [lindex $slews $row]
    set s1 [lindex $slews [expr {$row + 1}]]
    set l0 [lindex $loads $column]
    set l1 [lindex $loads [expr {$column + 1}]]
    set u [expr {($slew - $s0) / double($s1 - $s0)}]
    set v [expr {($load - $l0) / double($l1 - $l0)}]
    set value [expr {(1 - $u) * (1 - $v) * [table_number $table $row $column]
        + $u * (1 - $v) * [table_number $table [expr {$row + 1}] $column]
        + (1 - $u) * $v * [table_number $table $row [expr {$column + 1}]]
        + $u * $v * [table_number $table [expr {$row + 1}] [expr {$column + 1}]]}]
    list $value "bilinear between $s0 and $s1 ns, $l0 and $l1 pF"
}

# The first index must be the input transition and the second the load, or the point is read transposed.
proc table_axes {library table} {
    set name [lindex $table 1]
    foreach type {lu_table_template power_lut_template} {
        foreach template [groups_of $library $type] {
            if {[lindex $template 1] ne $name} {
                continue
            }
            set first [attribute $template variable_1]
            set second [attribute $template variable_2]
            if {$first ni {input_net_transition input_transition_time} || $second ne "total_output_net_capacitance"} {
                error "the template $name has $first and $second, not the input transition and the load"
            }
            return
        }
    }
    error "no template $name in the library"
}

# Liberty figures of one cell at one point
proc logic_figures {library cell slew load} {
    set group [group_named $library cell $cell]
    set inputs {}
    set outputs {}
    foreach pin [groups_of $group pin] {
        switch -- [attribute $pin direction] {
            input {lappend inputs $pin}
            output {lappend outputs $pin}
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "$cell has [llength $inputs] inputs and [llength $outputs] outputs, not one of each"
    }
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]
    set from [lindex $input 1]

    set figures [dict create area_um2 [attribute $group area] capacitance_pf [attribute $input capacitance]]
    set how {}
    set arcs [lmap timing [groups_of $output timing] {
        expr {[attribute $timing related_pin] eq $from ? $timing : [continue]}
    }]
    if {[llength $arcs] != 1} {
        error "$cell has [llength $arcs] timing groups from $from"
    }
    foreach {kind key} {cell_rise rise_ns cell_fall fall_ns rise_transition rise_transition_ns fall_transition fall_transition_ns} {
        set table [lindex [groups_of [lindex $arcs 0] $kind] 0]
        if {$table eq {}} {
            error "$cell has no $kind"
        }
        table_axes $library $table
        lassign [table_value $table $slew $load] value where
        dict set figures $key $value
        lappend how $where
    }

    set powers [lmap power [groups_of $output internal_power] {
        expr {[attribute $power related_pin] eq $from ? $power : [continue]}
    }]
    if {[llength $powers] != 1} {
        error "$cell has [llength $powers] internal_power groups from $from"
    }
    set energy 0.0
    foreach kind {rise_power fall_power} {
        set table [lindex [groups_of [lindex $powers 0] $kind] 0]
        if {$table eq {}} {
            error "$cell has no $kind"
        }
        table_axes $library $table
        lassign [table_value $table $slew $load] value where
        set energy [expr {$energy + $value}]
        lappend how $where
    }
    dict set figures energy_pj $energy
    dict set figures leakage_pw [attribute $group cell_leakage_power]
    dict set figures supply_v [attribute $library nom_voltage]
    dict for {key value} $figures {
        if {![is_number $value]} {
            error "$cell has '$value' for $key, which is no number"
        }
    }
    list $figures [lsort -unique $how]
}

# area of a LEF macro in um2
proc macro_area {macros cell} {
    if {![dict exists $macros $cell]} {
        error "no MACRO $cell in the LEF"
    }
    set size [dict get $macros $cell size]
    if {[llength $size] != 2} {
        error "the MACRO $cell has no SIZE"
    }
    lassign $size width height
    expr {$width * $height / 1e6}
}

# the figures file, every value a number
proc figures_text {header shifters logic} {
    set lines [list "# Generated by study/kit_compare/compare.tcl; $header"]
    foreach {key entries depth} [list shifters $shifters 3 logic $logic 2] {
        if {[dict size $entries] == 0} {
            error "there are no $key figures"
        }
        set outer {}
        dict for {name inner} $entries {
            if {$depth == 3} {
                set cells {}
                dict for {cell figures} $inner {
                    lappend cells $cell [figure_list "$name $cell" $figures]
                }
                lappend outer $name $cells
            } else {
                lappend outer $name [figure_list $name $inner]
            }
        }
        lappend lines [list $key $outer]
    }
    join $lines \n
}

proc figure_list {where figures} {
    if {[dict size $figures] == 0} {
        error "$where has no figures"
    }
    set words {}
    dict for {key value} $figures {
        if {![is_number $value]} {
            error "$where has '$value' for $key, which is no number"
        }
        lappend words $key [format %.6g $value]
    }
    return $words
}
