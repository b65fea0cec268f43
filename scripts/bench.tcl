set bench_root [file dirname [file dirname [file normalize [info script]]]]

# models, supplies and the extracted netlist in front of a bench deck
proc deck_header {corner cell} {
    global env bench_root
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set netlist [file join $bench_root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    list ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".param vdd=[dict get $corner vdd]" ".param vddl=[dict get $corner vddl]" ".include $netlist"
}

# a bench deck as signoff runs it at one corner and temperature, its own title line replaced
proc bench_text {deck corner cell title temp} {
    if {![file readable $deck]} {
        error "cannot read $deck"
    }
    set file [open $deck]
    set body [join [lrange [split [read $file] \n] 1 end] \n]
    close $file
    join [concat [list "* $title" ".temp $temp"] [deck_header $corner $cell] [list $body]] \n
}

# a run folder of its own with the deck run.sp and the kit's .spiceinit
proc prepare_run {folder text} {
    global env
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder run.sp] w]
    puts $file $text
    close $file
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
}

proc start_run {folder text} {
    prepare_run $folder $text
    open |[list sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder] r
}

# Runs the deck NAME.sp of each job {folder NAME}, at most parallel at once, one thread each, and sets
# exited(folder) to 1 where ngspice failed.
proc run_jobs {jobs parallel} {
    global running env
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set running 0
    while {[llength $jobs] > 0 || $running > 0} {
        while {$running < $parallel && [llength $jobs] > 0} {
            set jobs [lassign $jobs job]
            lassign $job folder bench
            set pipe [open |[list sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $bench] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list job_done $pipe $folder]
            incr running
        }
        vwait running
    }
}

proc job_done {pipe folder} {
    global running exited
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set exited($folder) [catch {close $pipe}]
    incr running -1
}

# ngspice exits with 0 after some failures, so any error line in its log fails the run.
proc ngspice_failure {text} {
    if {[regexp -line -nocase {^.*(error|aborted|too small|singular).*$} $text line]} {
        return [string trim $line]
    }
    return {}
}

proc checked_log {path} {
    if {![file readable $path]} {
        error "there is no log $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set failure [ngspice_failure $text]
    if {$failure ne {}} {
        error "[file dirname $path]: $failure"
    }
    return $text
}

proc finish_run {pipe folder} {
    if {[catch {close $pipe}]} {
        error "ngspice failed in $folder"
    }
    checked_log [file join $folder run.log]
}

# ngspice runs at once, as STUDY_JOBS gives them or the study's own count
proc study_jobs {{default 2}} {
    global env
    if {![info exists env(STUDY_JOBS)]} {
        return $default
    }
    if {![regexp {^[1-9][0-9]*$} $env(STUDY_JOBS)]} {
        error "STUDY_JOBS is '$env(STUDY_JOBS)', not a count of one or more"
    }
    return $env(STUDY_JOBS)
}
