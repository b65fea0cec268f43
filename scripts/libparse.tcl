# A Liberty file as nested groups: each group is {type name attributes groups}, with
# attributes as a list of {key value} pairs in file order and values as Tcl lists of words.
proc liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens {}
    set pattern {"[^"]*"|[{}();:,]|[^\s{}();:,"]+}
    foreach token [regexp -all -inline $pattern $text] {
        lappend tokens $token
    }
    return $tokens
}

proc liberty_group {tokensVar at} {
    upvar $tokensVar tokens
    set attributes {}
    set groups {}
    set count [llength $tokens]
    while {$at < $count} {
        set word [lindex $tokens $at]
        if {$word eq "\}"} {
            return [list [list $attributes $groups] [expr {$at + 1}]]
        }
        set next [lindex $tokens [expr {$at + 1}]]
        if {$next eq ":"} {
            set value [string trim [lindex $tokens [expr {$at + 2}]] \"]
            if {[lindex $tokens [expr {$at + 3}]] ne ";"} {
                error "Liberty: no ';' after the attribute $word"
            }
            lappend attributes [list $word $value]
            incr at 4
        } elseif {$next eq "("} {
            set arguments {}
            set at [expr {$at + 2}]
            while {[set token [lindex $tokens $at]] ne ")"} {
                if {$at >= $count} {
                    error "Liberty: '$word (' is never closed"
                }
                if {$token ne ","} {
                    lappend arguments [string trim $token \"]
                }
                incr at
            }
            incr at
            set after [lindex $tokens $at]
            if {$after eq "\{"} {
                lassign [liberty_group tokens [expr {$at + 1}]] body at
                lassign $body inner_attributes inner_groups
                lappend groups [list $word [join $arguments] $inner_attributes $inner_groups]
            } elseif {$after eq ";"} {
                lappend attributes [list $word $arguments]
                incr at
            } else {
                error "Liberty: '$after' after '$word (...)'"
            }
        } else {
            error "Liberty: cannot read '$word $next'"
        }
    }
    error "Liberty: a group is never closed"
}

proc read_liberty {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set tokens [liberty_tokens [read $file]]
    close $file
    if {[lindex $tokens 0] ne "library" || [lindex $tokens 1] ne "(" || [lindex $tokens 4] ne "\{"} {
        error "$path: no library group"
    }
    lassign [liberty_group tokens 5] body at
    if {$at != [llength $tokens]} {
        error "$path: text after the library group"
    }
    lassign $body attributes groups
    list library [lindex $tokens 2] $attributes $groups
}

# the groups of a given type, and one attribute's value
proc groups_of {group type} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc group_named {group type name} {
    foreach child [groups_of $group $type] {
        if {[lindex $child 1] eq $name} {
            return $child
        }
    }
    error "no $type ($name) in [lindex $group 0] ([lindex $group 1])"
}

proc attribute {group key} {
    foreach pair [lindex $group 2] {
        if {[lindex $pair 0] eq $key} {
            return [lindex $pair 1]
        }
    }
    error "no attribute $key in [lindex $group 0] ([lindex $group 1])"
}

# a table's entry at the given indices, checked against the index values
proc table_entry {table slew load} {
    set slews [lmap word [split [lindex [attribute $table index_1] 0] ,] {string trim $word}]
    set loads [lmap word [split [lindex [attribute $table index_2] 0] ,] {string trim $word}]
    set row [lsearch -real $slews $slew]
    set column [lsearch -real $loads $load]
    if {$row < 0 || $column < 0} {
        error "[lindex $table 0] has no point at slew $slew and load $load"
    }
    set rows [attribute $table values]
    if {[llength $rows] != [llength $slews]} {
        error "[lindex $table 0] has [llength $rows] rows for [llength $slews] index values"
    }
    set values [split [lindex $rows $row] ,]
    if {[llength $values] != [llength $loads]} {
        error "[lindex $table 0] has a row of [llength $values] values for [llength $loads] index values"
    }
    string trim [lindex $values $column]
}
