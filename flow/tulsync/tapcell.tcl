# TAPHV every TAP_PITCH_SITES sites from the start of each row, and one at its end. OpenROAD's tapcell makes a
# checkerboard that left rows without a tap (design review, R12), so the columns are placed here.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAPCELL_NAME)]
if {$master eq "NULL"} {
    utl::error FLW 701 "no master $::env(TAPCELL_NAME) for the taps"
}
set pitch $::env(TAP_PITCH_SITES)
set placed 0
foreach row [$block getRows] {
    set site_width [[$row getSite] getWidth]
    set tap_sites [expr {[$master getWidth] / $site_width}]
    set count [$row getSiteCount]
    lassign [$row getOrigin] x y
    set columns {}
    for {set site 0} {$site + $tap_sites <= $count} {incr site $pitch} {
        lappend columns $site
    }
    set last [expr {$count - $tap_sites}]
    if {[lindex $columns end] != $last} {
        lappend columns $last
    }

    # A tap that would overlap a cell placed before it stops the flow, since moving it would stretch the pitch.
    foreach site $columns {
        set left [expr {$x + $site * $site_width}]
        set right [expr {$left + [$master getWidth]}]
        foreach other [$block getInsts] {
            if {![$other isPlaced]} {
                continue
            }
            set box [$other getBBox]
            if {[$box xMin] < $right && [$box xMax] > $left && [$box yMin] <= $y && [$box yMax] > $y} {
                utl::error FLW 702 "the tap at site $site of [$row getName] overlaps [$other getName]"
            }
        }
        set tap [odb::dbInst_create $block $master TAP_[incr placed]]
        $tap setOrient [$row getOrient]
        $tap setLocation $left $y
        $tap setPlacementStatus LOCKED
    }
}
utl::info FLW 703 "placed $placed taps of $::env(TAPCELL_NAME), one every $pitch sites and at each row's end"
