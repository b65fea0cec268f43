set deck $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc
set study [file dirname [file normalize [info script]]]

# LU.a violations that the deck's log reports; a log without the rule's line is an error
proc latchup_count {log} {
    set counts [regexp -all -inline -line {^.*Rule LU\.a: (\d+) error\(s\)\s*$} $log]
    if {[llength $counts] == 0} {
        error "the deck's log has no line for LU.a"
    }
    set total 0
    foreach {line count} $counts {
        set total [expr {max($total, $count)}]
    }
    return $total
}

proc run_gap {gap folder} {
    global deck study
    set gds [file join $folder gap$gap.gds]
    exec python3 [file join $study rows.py] build/gds $gds $gap
    set log [exec klayout -b -r $deck -rd input=[file normalize $gds] -rd topcell=ROWS \
        -rd report=[file normalize [file join $folder gap$gap.lyrdb]] -rd run_mode=flat 2>@1]
    set file [open [file join $folder gap$gap.log] w]
    puts $file $log
    close $file
    latchup_count $log
}

if {[info script] eq $argv0} {
    lassign $argv folder widest forbidden
    file mkdir $folder
    set failed 0
    foreach {gap expected} [list $widest 0 $forbidden 1] {
        set count [run_gap $gap $folder]
        set found [expr {$count > 0}]
        puts "gap of $gap sites between taps: $count LU.a violations"
        if {$found != $expected} {
            set failed 1
        }
    }
    exit $failed
}
