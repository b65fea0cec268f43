# supplies
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power

# global_connect skips instances marked dont_touch (ODB-0383), which the shifters are, so the mark is lifted
# for the connection alone.
set untouched {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} {
        $inst setDoNotTouch 0
        lappend untouched $inst
    }
}
global_connect
foreach inst $untouched {
    $inst setDoNotTouch 1
}
set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL

# VDDH and VSS, rails of the row template and straps on Metal4 and Metal5
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4 Metal5}
add_pdn_stripe -grid grid -layer Metal1 -width 0.48 -followpins -nets {VDDH VSS}
add_pdn_stripe -grid grid -layer Metal4 -width 1.20 -pitch $::env(PDN_STRAP_PITCH) -offset $::env(PDN_STRAP_OFFSET) -nets {VDDH VSS}
add_pdn_stripe -grid grid -layer Metal5 -width 1.20 -pitch $::env(PDN_STRAP_PITCH) -offset 2.52 -nets {VDDH VSS}
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}

# VDDL, a Metal2 strap exactly over the VDDL pins of the shifter column and a Metal4 strap over it
set block [ord::get_db_block]
set column {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ni $::env(LEVEL_SHIFTER_CELLS)} {
        continue
    }
    if {[$inst getOrient] ni {R0 MX}} {
        utl::error FLW 722 "[$inst getName] stands in [$inst getOrient], not in the orientation of a row"
    }
    set left [[$inst getBBox] xMin]
    foreach mpin [[[$inst findITerm VDDL] getMTerm] getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] eq "Metal2"} {
                lappend column [list [expr {$left + [$box xMin]}] [expr {$left + [$box xMax]}]]
            }
        }
    }
}
if {$column ne {}} {
    if {[llength [lsort -unique $column]] != 1} {
        utl::error FLW 721 "the VDDL pins of the level shifters are not on one track: [lsort -unique $column]"
    }
    lassign [lindex $column 0] left right
    set units [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    # pdngen takes the offset of a strap to its centre line
    set offset [expr {double(($left + $right) / 2.0 - [$core xMin]) / $units}]
    set width [expr {double($right - $left) / $units}]
    set pitch [expr {double([$core dx]) / $units}]
    add_pdn_stripe -grid grid -layer Metal2 -width $width -pitch $pitch -offset $offset -nets VDDL -number_of_straps 1
    add_pdn_stripe -grid grid -layer Metal4 -width $width -pitch $pitch -offset $offset -nets VDDL -number_of_straps 1
    add_pdn_connect -grid grid -layers {Metal2 Metal4}
}
