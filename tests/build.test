set build_root [file dirname [file dirname [file normalize [info script]]]]
set build_cases [file join $build_root tests cases flow]
set build_work [file join [temporaryDirectory] build]
set build_rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc build_read {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc build_write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# The cases follow the drawn inverter, so each is mag/INVHV_X1.mag with one change.
proc build_inverter {{pattern {}} {replacement {}}} {
    set text [build_read [file join $::build_root mag INVHV_X1.mag]]
    if {$pattern eq ""} {
        return $text
    }
    if {[regsub -all -line $pattern $text $replacement changed] == 0} {
        error "the pattern $pattern changes nothing in mag/INVHV_X1.mag"
    }
    return $changed
}

proc build_halved {} {
    set lines [split [build_inverter] \n]
    join [lrange $lines 0 [expr {[llength $lines] / 2 - 1}]] \n
}

# the exit code, the script's own messages and the files it wrote
proc build_magic {script cells mags args} {
    global build_root build_work build_rcfile
    file delete -force $build_work
    file mkdir $build_work
    dict for {name text} $mags {
        build_write [file join $build_work mag $name.mag] $text
    }
    if {[llength $args] == 0} {
        set args [list -rcfile $build_rcfile]
    }
    set variable [expr {$script eq "gds" ? "CELL" : "CELLS"}]

    set code 0
    set here [pwd]
    cd $build_work
    try {
        exec env $variable=$cells magic -dnull -noconsole {*}$args [file join $build_root scripts $script.tcl] < /dev/null > magic.out 2> magic.err
    } trap CHILDSTATUS {result options} {
        set code [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }

    set messages [lsearch -all -inline -glob [split [build_read [file join $build_work magic.err]] \n] "$script: *"]
    set written [lsort [glob -nocomplain -types f -tails -directory [file join $build_work build $script] *]]
    list $code $messages $written
}

# class and pins of each macro
proc build_macros {path} {
    set macros {}
    foreach {-> name body} [regexp -all -inline {(?s)\nMACRO (\S+)\n(.*?)\nEND \1\n} [build_read $path]] {
        set class ""
        regexp -line {^  CLASS (.*) ;$} $body -> class
        lappend macros $name $class [lmap {-> pin} [regexp -all -inline -line {^  PIN (\S+)$} $body] {set pin}]
    }
    return $macros
}

# the exit code and what make printed, in a folder of its own
proc build_make {folder args} {
    set code 0
    try {
        set output [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f [file join $::build_root Makefile] -C $folder {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [regsub -all {[^\s\[]*Makefile:[0-9]+: } $output {}]
}

proc build_folder {{files {}}} {
    file delete -force $::build_work
    file mkdir $::build_work
    dict for {path text} $files {
        build_write [file join $::build_work $path] $text
    }
    return $::build_work
}

# the exit code and what a copy of the suite printed on its own test files
proc build_suite {tests args} {
    set folder [file join $::build_work suite tests]
    file delete -force $::build_work
    file mkdir $folder
    file copy [file join $::build_root tests all.tcl] $folder
    foreach name $tests {
        file copy [file join $::build_cases suite $name] $folder
    }
    set code 0
    try {
        set output [exec env {*}$args [info nameofexecutable] [file join $folder all.tcl] 2>@1]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code [split $output \n]
}

# gds
test build-1 {the drawn inverter gives its GDS} {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter]]
} {0 {} INVHV_X1.gds}

test build-2 {a cell cut in half is an error, and no GDS is written} {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_halved]]
} {1 {{gds: Magic cannot read mag/INVHV_X1.mag: File INVHV_X1 contained format error}} {}}

test build-3 {a cell without FIXED_BBOX is an error} {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter {^string FIXED_BBOX .*\n} {}]]
} {1 {{gds: mag/INVHV_X1.mag has no FIXED_BBOX}} {}}

test build-4 {a cell whose labels are no ports is an error} {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter {^port .*\n} {}]]
} {1 {{gds: mag/INVHV_X1.mag has no ports}} {}}

test build-5 {a cell that lacks one rail of its ports is an error} {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter {^port 4 .*\n} {}]]
} {1 {{gds: mag/INVHV_X1.mag has no port VSS among its ports A, Y, VDDH}} {}}

test build-6 {a label line that Magic skips is an error} -body {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter {^(flabel metal1 55 194 87) .* A$} {\1}]]
} -match glob -result {1 {{gds: Magic cannot read mag/INVHV_X1.mag: Skipping bad "flabel" line: flabel metal1 55 194 87 / *}} {}}

test build-7 {a cell drawn in another technology is an error} -body {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter {^tech ihp-sg13g2$} {tech nokit}]]
} -match glob -result {1 {{gds: Magic cannot read mag/INVHV_X1.mag: Cell INVHV_X1 has technology "nokit", but current technology is "ihp-sg13g2" / *}} {}}

test build-8 {a technology other than the kit's is an error} {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter]] -rcfile /dev/null -T [file join $build_cases nokit.tech]
} {1 {{gds: the technology is nokit, not the kit's ihp-sg13g2, which Magic reads through the rcfile in $PDK_ROOT/ihp-sg13g2/libs.tech/magic}} {}}

test build-9 {without the kit's rcfile, Magic's minimum technology is an error} {
    build_magic gds INVHV_X1 [dict create INVHV_X1 [build_inverter]] -rcfile [file join $build_work nokit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
} {1 {{gds: the technology is minimum, not the kit's ihp-sg13g2, which Magic reads through the rcfile in $PDK_ROOT/ihp-sg13g2/libs.tech/magic}} {}}

test build-10 {a missing cell is an error} {
    build_magic gds INVHV_X1 {}
} {1 {{gds: there is no mag/INVHV_X1.mag}} {}}

# lef
test build-11 {the drawn inverter and tap give core macros with their pins} {
    set tap [build_read [file join $build_root mag TAPHV.mag]]
    set result [build_magic lef {INVHV_X1 TAPHV} [dict create INVHV_X1 [build_inverter] TAPHV $tap]]
    list $result [build_macros [file join $build_work build lef tulsync.lef]]
} {{0 {} {tulsync.lef tulsync_site.lef}} {INVHV_X1 CORE {A Y VDDH VSS} TAPHV {CORE WELLTAP} {VDDH VSS}}}

test build-12 {a cell cut in half is an error, and no library is written} {
    set tap [build_read [file join $build_root mag TAPHV.mag]]
    build_magic lef {TAPHV INVHV_X1} [dict create INVHV_X1 [build_halved] TAPHV $tap]
} {1 {{lef: Magic cannot read mag/INVHV_X1.mag: File INVHV_X1 contained format error}} {}}

test build-13 {a cell without FIXED_BBOX is an error} {
    build_magic lef INVHV_X1 [dict create INVHV_X1 [build_inverter {^string FIXED_BBOX .*\n} {}]]
} {1 {{lef: mag/INVHV_X1.mag has no FIXED_BBOX}} {}}

test build-14 {a cell that lacks one rail of its ports is an error} {
    build_magic lef INVHV_X1 [dict create INVHV_X1 [build_inverter {^port 3 .*\n} {}]]
} {1 {{lef: mag/INVHV_X1.mag has no port VDDH among its ports A, Y, VSS}} {}}

test build-15 {a technology other than the kit's is an error} {
    build_magic lef INVHV_X1 [dict create INVHV_X1 [build_inverter]] -rcfile /dev/null -T [file join $build_cases nokit.tech]
} {1 {{lef: the technology is nokit, not the kit's ihp-sg13g2, which Magic reads through the rcfile in $PDK_ROOT/ihp-sg13g2/libs.tech/magic}} {}}

test build-16 {without the kit's rcfile, Magic's minimum technology is an error} {
    build_magic lef INVHV_X1 [dict create INVHV_X1 [build_inverter]] -rcfile [file join $build_work nokit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
} {1 {{lef: the technology is minimum, not the kit's ihp-sg13g2, which Magic reads through the rcfile in $PDK_ROOT/ihp-sg13g2/libs.tech/magic}} {}}

# make
test build-17 {make stops before any rule when PDK_ROOT is not set} {
    build_make [build_folder] -n -k PDK_ROOT= gds lef
} {2 {*** PDK_ROOT is not set; the kit is expected in $PDK_ROOT/ihp-sg13g2/libs.tech.  Stop.}}

test build-18 {make stops before any rule when PDK_ROOT holds no kit} {
    set folder [build_folder]
    lassign [build_make $folder -n PDK_ROOT=$folder/nokit spice] code output
    list $code [string map [list $folder FOLDER] $output]
} {2 {*** PDK_ROOT is FOLDER/nokit, which has no ihp-sg13g2/libs.tech; the kit is expected in $PDK_ROOT/ihp-sg13g2/libs.tech.  Stop.}}

test build-19 {clean needs no kit} {
    build_make [build_folder] -n PDK_ROOT= clean
} {0 {rm -rf build}}

test build-20 {with the kit, the layout rules call Magic with its rcfile} {
    lassign [build_make $build_root -n -B build/gds/INVHV_X1.gds] code output
    list $code [string match "*CELL=INVHV_X1 magic -dnull -noconsole -rcfile $build_rcfile scripts/gds.tcl*" $output]
} {0 1}

test build-21 {a missing symbol is named} {
    build_make [build_folder {xschem/CUT.sch {}}] build/spice/CUT.spice
} {2 {xschem/CUT.sym is missing
make: *** [xschem/CUT.sym] Error 1}}

test build-22 {a missing schematic is named} {
    build_make [build_folder {xschem/CUT.sym {}}] build/spice/CUT.spice
} {2 {xschem/CUT.sch is missing
make: *** [xschem/CUT.sch] Error 1}}

test build-23 {a missing layout is named} {
    build_make [build_folder {scripts/gds.tcl {} scripts/cell.tcl {}}] build/gds/CUT.gds
} {2 {mag/CUT.mag is missing
make: *** [mag/CUT.mag] Error 1}}

test build-24 {make fails on a cell cut in half and says why} {
    set folder [build_folder [dict create mag/INVHV_X1.mag [build_halved] scripts/gds.tcl [build_read [file join $build_root scripts gds.tcl]] \
        scripts/cell.tcl [build_read [file join $build_root scripts cell.tcl]]]]
    lassign [build_make $folder build/gds/INVHV_X1.gds] code output
    list $code [lrange [split $output \n] 1 end] [file exists [file join $folder build gds INVHV_X1.gds]]
} {2 {{gds: Magic cannot read mag/INVHV_X1.mag: File INVHV_X1 contained format error} {see build/gds/INVHV_X1.log} {make: *** [build/gds/INVHV_X1.gds] Error 1}} 0}

test build-25 {make fails on a library with a cell cut in half and says why} {
    set files [dict create mag/INVHV_X1.mag [build_halved] scripts/lef.tcl [build_read [file join $build_root scripts lef.tcl]] \
        scripts/cell.tcl [build_read [file join $build_root scripts cell.tcl]]]
    foreach path [glob -directory [file join $build_root mag] *.mag] {
        set cell [file rootname [file tail $path]]
        if {$cell eq "INVHV_X1"} continue
        dict set files mag/$cell.mag [build_read $path]
    }
    set folder [build_folder $files]
    lassign [build_make $folder build/lef/tulsync.lef] code output
    list $code [lrange [split $output \n] 1 end] [file exists [file join $folder build lef tulsync.lef]]
} {2 {{lef: Magic cannot read mag/INVHV_X1.mag: File INVHV_X1 contained format error} {see build/lef/lef.log} {make: *** [build/lef/tulsync.lef] Error 1}} 0}

# suite
test build-26 {a suite of passing files counts them} {
    build_suite passing.test
} {0 {{1 passed, 0 failed}}}

test build-27 {a file that stops while it is sourced counts as a failure by its name} {
    build_suite {broken.test passing.test}
} {1 {{==== broken.test FAILED while being sourced: no kit named nokit} {2 passed, 1 failed}}}

test build-28 {a suite without PDK_ROOT says so and fails} {
    build_suite passing.test -u PDK_ROOT
} {1 {{tests: cannot set up: PDK_ROOT is not set; the tests need the kit in $PDK_ROOT/ihp-sg13g2/libs.tech}}}

test build-29 {a suite whose PDK_ROOT holds no kit says so and fails} {
    lassign [build_suite passing.test PDK_ROOT=$build_work/nokit] code output
    list $code [string map [list $build_work FOLDER] $output]
} {1 {{tests: cannot set up: PDK_ROOT is FOLDER/nokit, which has no ihp-sg13g2/libs.tech; the tests need the kit in $PDK_ROOT/ihp-sg13g2/libs.tech}}}

# Tcl reads a script in the system encoding, which is ISO 8859-1 where no locale is set, as in CI, so a UTF-8
# character in a script turns into two in its output.
test build-30 {every script and deck of the project is ASCII} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set found {}
    foreach folder {scripts study benches flow block char} {
        foreach path [glob -nocomplain -directory [file join $root $folder] -type f * */* */*/*] {
            if {[file extension $path] ni {.tcl .sp .mk .v .sdc .spice}} {
                continue
            }
            set file [open $path rb]
            set bytes [read $file]
            close $file
            if {[regexp {[\x80-\xff]} $bytes]} {
                lappend found [string range $path [string length $root/] end]
            }
        }
    }
    lsort $found
} {}
