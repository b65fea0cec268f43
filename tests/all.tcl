package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -verbose e
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]

# The suite is sourced in one interpreter so that one closing line can count every file.
proc cleanupTests {args} {}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
