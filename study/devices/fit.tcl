source [file join [file dirname [file normalize [info script]]] .. .. scripts numbers.tcl]

# overdrive window of the fit, in volts above the first guess of the threshold
set fit_window {low 0.2 high 0.7}

# fewest sweep points inside the window
set fit_points 10

# Id-Vgs sweep written by wrdata, as rising {vgs id} pairs of magnitudes
# The NMOS deck sweeps the gate up and reads the drain source's current, which ngspice counts negative. The
# PMOS deck sweeps the gate down from its grounded source, so both its columns turn sign.
proc sweep_read {path polarity} {
    switch -- $polarity {
        nmos {set signs {1 -1}}
        pmos {set signs {-1 1}}
        default {error "no polarity called $polarity"}
    }
    lassign $signs voltage_sign current_sign
    if {![file readable $path]} {
        error "there is no sweep $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {![regexp {^\s*v-sweep\s+i\(\w+\)\s*$} [lindex $lines 0]]} {
        error "$path: the first line is '[lindex $lines 0]', not the column names v-sweep and a current"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![is_number [lindex $words 0]] || ![is_number [lindex $words 1]]} {
            error "$path: line $number reads '$line', not two numbers"
        }
        lassign $words voltage current
        set vgs [expr {$voltage_sign * $voltage}]
        if {[llength $points] > 0 && $vgs <= [lindex $points end 0]} {
            error "$path: line $number steps |Vgs| to $vgs V, not above the line before"
        }
        lappend points [list $vgs [expr {$current_sign * $current}]]
    }
    if {[llength $points] < 3} {
        error "$path: [llength $points] sweep points, fewer than three"
    }
    return $points
}

# first guess of the threshold
# The tangent of sqrt(Id) at its steepest point meets zero at the guess. Central differences keep the guess of an
# exact square law at its own threshold.
proc threshold_guess {points} {
    set roots {}
    foreach point $points {
        lappend roots [expr {sqrt(max([lindex $point 1], 0.0))}]
    }
    set steepest 0.0
    for {set index 1} {$index < [llength $points] - 1} {incr index} {
        set below [lindex $points [expr {$index - 1}] 0]
        set above [lindex $points [expr {$index + 1}] 0]
        set slope [expr {([lindex $roots [expr {$index + 1}]] - [lindex $roots [expr {$index - 1}]]) / ($above - $below)}]
        if {$slope > $steepest} {
            set steepest $slope
            set guess [expr {[lindex $points $index 0] - [lindex $roots $index] / $slope}]
        }
    }
    if {$steepest <= 0} {
        error "the current never rises over the sweep"
    }
    return $guess
}

# largest distance of the square law from the sweep, in percent of the swept current
proc worst_residual {points k ratio vth} {
    set worst -1.0
    foreach point $points {
        lassign $point vgs id
        if {$id <= 0} {
            error "the current at $vgs V is $id A, not positive"
        }
        set residual [expr {abs($k * $ratio * ($vgs - $vth) ** 2 - $id) / $id * 100}]
        if {$residual > $worst} {
            set worst $residual
            set where $vgs
        }
    }
    if {$worst < 0} {
        error "there are no points to judge"
    }
    list $worst $where
}

# square law Id = K (W/L) (Vgs - Vth)^2 over a window in absolute |Vgs|
# The fit is a straight line through sqrt(Id), which weighs every point of the window alike.
proc window_fit {points ratio low high} {
    global fit_points
    if {$ratio <= 0} {
        error "W/L is $ratio, not positive"
    }
    set last [lindex $points end 0]
    if {$last < $high - 1e-6} {
        error "the sweep ends at $last V, short of the window's top at [format %.4g $high] V"
    }
    set inside {}
    foreach point $points {
        lassign $point vgs id
        if {$vgs < $low - 1e-9 || $vgs > $high + 1e-9} {
            continue
        }
        if {$id <= 0} {
            error "the current at $vgs V is $id A, not positive"
        }
        lappend inside $point
    }
    set count [llength $inside]
    if {$count < $fit_points} {
        error "$count sweep points in the window from [format %.4g $low] V to [format %.4g $high] V, fewer than $fit_points"
    }

    # straight line through sqrt(Id)
    set sum_x 0.0
    set sum_y 0.0
    foreach point $inside {
        set sum_x [expr {$sum_x + [lindex $point 0]}]
        set sum_y [expr {$sum_y + sqrt([lindex $point 1])}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sum_xy 0.0
    set sum_xx 0.0
    foreach point $inside {
        set dx [expr {[lindex $point 0] - $mean_x}]
        set sum_xy [expr {$sum_xy + $dx * (sqrt([lindex $point 1]) - $mean_y)}]
        set sum_xx [expr {$sum_xx + $dx * $dx}]
    }
    set slope [expr {$sum_xy / $sum_xx}]
    if {$slope <= 0} {
        error "sqrt(Id) does not rise over the window"
    }
    set vth [expr {$mean_x - $mean_y / $slope}]
    if {$vth >= $low} {
        error "the fitted threshold [format %.4g $vth] V is not below the window, which starts at [format %.4g $low] V"
    }
    set k [expr {$slope ** 2 / $ratio}]

    lassign [worst_residual $inside $k $ratio $vth] residual where
    dict create k $k vth $vth residual_pct $residual residual_vgs $where low $low high $high points $count
}

# square law over the fixed window above the first guess
proc square_law_fit {points ratio} {
    global fit_window
    set guess [threshold_guess $points]
    set fit [window_fit $points $ratio [expr {$guess + [dict get $fit_window low]}] \
        [expr {$guess + [dict get $fit_window high]}]]
    dict set fit guess $guess
    return $fit
}

# (Vin)min of the course slides 'Analysis of level shift circuits', section 3
# Both thresholds are magnitudes. A negative |Vthp| is refused, because the formula would quietly take the
# wrong sign and still return a number.
proc minimum_input_voltage {kn ratio_n vthn kp ratio_p vthp vddh} {
    foreach {name value} [list Kn $kn (W/L)n $ratio_n Kp $kp (W/L)p $ratio_p |Vthp| $vthp VDDH $vddh] {
        if {![is_number $value] || $value <= 0} {
            error "$name is $value, not a positive number"
        }
    }
    set span [expr {2 * $vddh - 3 * $vthp}]
    if {$span <= 0} {
        error "2 VDDH - 3 |Vthp| is [format %.4g $span] V, so the formula has no root"
    }
    expr {sqrt($kp * $ratio_p / ($kn * $ratio_n) * $vthp * $span) + $vthn}
}

# W, L and ng of named devices of an xschem schematic, in um
proc schematic_sizes {path names} {
    if {![file readable $path]} {
        error "there is no schematic $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set found [dict create]
    foreach name $names {
        if {![regexp "\\{name=$name\\n(\[^\}\]*)\\}" $text -> block]} {
            error "$path has no device $name"
        }
        set sizes [dict create]
        foreach key {w l ng} {
            if {![regexp -line "^$key=(\[0-9.\]+)u?\$" $block -> value] || ![is_number $value]} {
                error "$path: $name has no number for $key"
            }
            dict set sizes $key $value
        }
        dict set found $name $sizes
    }
    return $found
}

# sizes of a matched pair, which must agree
proc pair_sizes {sizes first second} {
    set one [dict get $sizes $first]
    set other [dict get $sizes $second]
    dict for {key value} $one {
        if {$value != [dict get $other $key]} {
            error "$first has $key=$value and $second has $key=[dict get $other $key], so the pair is not matched"
        }
    }
    return $one
}

# move of the lowest switching VDDL at half the time step
# A move beyond the search's resolution is flagged.
proc half_step_flag {at_step at_half resolution} {
    expr {abs($at_half - $at_step) > $resolution + 1e-9 ? "moved" : "held"}
}

# lowest |Vgs| at which a rising sweep carries a given current, by linear interpolation
proc crossing_voltage {points current} {
    if {$current <= 0} {
        error "the current $current A is not positive"
    }
    set previous {}
    foreach point $points {
        lassign $point vgs id
        if {$id >= $current} {
            if {$previous eq {}} {
                error "the sweep starts at $id A, already above $current A"
            }
            lassign $previous below below_id
            return [expr {$below + ($current - $below_id) / ($id - $below_id) * ($vgs - $below)}]
        }
        set previous $point
    }
    error "the sweep never reaches $current A"
}
