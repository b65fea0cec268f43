source [file join [file dirname [file normalize [info script]]] numbers.tcl]

set site_width 480
set m1_pitch 420
set m2_offset 240
set m2_pitch 480
# Via1 of 0.19 um with 0.01 um of Metal1 on two opposite sides and 0.05 um on the others (V1.a, V1.c, V1.c1)
set narrow 105
set wide 145

proc nm {word} {
    if {![is_number $word]} {
        error "not a number: $word"
    }
    return [expr {round($word * 1000)}]
}

proc read_lef {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {#[^\n]*} $text {} text

    set macros [dict create]
    set macro {}
    set pin {}
    set layer {}
    foreach statement [split $text ";"] {
        set words [regexp -all -inline {\S+} $statement]
        while {[llength $words] > 0} {
            set word [lindex $words 0]
            switch -- $word {
                MACRO {
                    set macro [lindex $words 1]
                    dict set macros $macro [dict create size {} pins {}]
                    set words [lrange $words 2 end]
                }
                PIN {
                    set pin [lindex $words 1]
                    dict set macros $macro pins $pin [dict create use SIGNAL rects {}]
                    set words [lrange $words 2 end]
                }
                END {
                    set name [lindex $words 1]
                    if {$name eq $pin} {
                        set pin {}
                        set words [lrange $words 2 end]
                    } elseif {$name eq $macro} {
                        set macro {}
                        set words [lrange $words 2 end]
                    } else {
                        set words [lrange $words 1 end]
                    }
                }
                SIZE {
                    if {$macro eq {}} {
                        set words {}
                        continue
                    }
                    if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                        error "$path: garbled SIZE in $macro"
                    }
                    dict set macros $macro size [list [nm [lindex $words 1]] [nm [lindex $words 3]]]
                    set words {}
                }
                USE {
                    if {$pin ne {}} {
                        dict set macros $macro pins $pin use [lindex $words 1]
                    }
                    set words {}
                }
                LAYER {
                    set layer [lindex $words 1]
                    set words {}
                }
                RECT {
                    set corners [lrange $words 1 end]
                    if {[llength $corners] != 4} {
                        error "$path: garbled RECT in $macro $pin"
                    }
                    if {$pin ne {} && $layer eq "Metal1"} {
                        set box [lmap word $corners {nm $word}]
                        dict with macros $macro pins $pin {
                            lappend rects $box
                        }
                    }
                    set words {}
                }
                default {
                    set words [lrange $words 1 end]
                }
            }
        }
    }
    if {[dict size $macros] == 0} {
        error "$path: no MACRO"
    }
    return $macros
}

proc inside {box x1 y1 x2 y2} {
    lassign $box left bottom right top
    expr {$left <= $x1 && $bottom <= $y1 && $right >= $x2 && $top >= $y2}
}

# the first track crossing where a Via1 fits in one Metal1 rectangle of the pin
proc access {rects width height} {
    global m1_pitch m2_offset m2_pitch narrow wide
    for {set x $m2_offset} {$x < $width} {incr x $m2_pitch} {
        for {set y $m1_pitch} {$y < $height} {incr y $m1_pitch} {
            foreach box $rects {
                if {[inside $box [expr {$x - $narrow}] [expr {$y - $wide}] [expr {$x + $narrow}] [expr {$y + $wide}]]
                    || [inside $box [expr {$x - $wide}] [expr {$y - $narrow}] [expr {$x + $wide}] [expr {$y + $narrow}]]} {
                    return [list $x $y]
                }
            }
        }
    }
    return {}
}

# one line a signal pin, and the count of pins with no access point
proc check_pins {paths} {
    set lines {}
    set misses 0
    foreach path $paths {
        dict for {macro body} [read_lef $path] {
            set size [dict get $body size]
            if {[llength $size] != 2} {
                error "$path: $macro has no SIZE"
            }
            lassign $size width height
            dict for {pin details} [dict get $body pins] {
                if {[dict get $details use] in {POWER GROUND}} {
                    continue
                }
                set point [access [dict get $details rects] $width $height]
                if {$point eq {}} {
                    lappend lines "fail $macro/$pin: no Via1 fits on Metal1 where a Metal1 track crosses a Metal2 track"
                    incr misses
                } else {
                    lassign $point x y
                    lappend lines [format "pass %s/%s: reached at (%.3f, %.3f)" $macro $pin [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
                }
            }
        }
    }
    return [list $lines $misses]
}

if {[info script] eq $argv0} {
    if {[catch {check_pins $argv} result]} {
        puts stderr "pins: $result"
        exit 2
    }
    lassign $result lines misses
    puts [join $lines \n]
    exit [expr {$misses > 0}]
}
