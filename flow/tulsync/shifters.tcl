# The level shifters stand in one column at the core's left edge, one a row from the bottom, each flipped with
# its row, so that their VDDL pins line up on one Metal2 track for the strap that pdn.tcl draws. They are locked
# before the power grid, since pdngen connects a VDDL pin only where a strap lies over it (design review, R11).
set block [ord::get_db_block]
set shifters {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] in $::env(LEVEL_SHIFTER_CELLS)} {
        lappend shifters $inst
    }
}
set shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $shifters]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if {[llength $shifters] > [llength $rows]} {
    utl::error FLW 711 "[llength $shifters] level shifters need as many rows, and the core has [llength $rows]"
}
foreach inst $shifters row $rows {
    if {$inst eq {}} {
        break
    }
    lassign [$row getOrigin] x y
    set site_width [[$row getSite] getWidth]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$x + $::env(SHIFTER_COLUMN_SITE) * $site_width}] $y
    $inst setPlacementStatus LOCKED
}
utl::info FLW 712 "locked [llength $shifters] level shifters in a column at site $::env(SHIFTER_COLUMN_SITE)"
