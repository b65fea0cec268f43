source [file join [file dirname [info script]] .. study tap_pitch pitch.tcl]

test pitch-1 {a clean latch-up rule reads as zero} {
    latchup_count "Rule LU.a: 0 error(s)\nRule LU.b: 0 error(s)"
} 0

test pitch-2 {one violation reads as one} {
    latchup_count "Rule LU.a: 1 error(s)"
} 1

test pitch-3 {the larger count of two lines wins when it comes last} {
    latchup_count "Rule LU.a: 0 error(s)\nRule LU.a: 2 error(s)"
} 2

test pitch-4 {the larger count of two lines wins when it comes first} {
    latchup_count "Rule LU.a: 2 error(s)\nRule LU.a: 0 error(s)"
} 2

test pitch-5 {another rule's count is not taken} {
    latchup_count "Rule LU.a: 0 error(s)\nRule LU.ab: 5 error(s)"
} 0

test pitch-6 {a log without the rule is an error} -body {
    latchup_count "Rule LU.b: 0 error(s)"
} -returnCodes error -result {the deck's log has no line for LU.a}

test pitch-7 {a count that is no number is an error} -body {
    latchup_count "Rule LU.a: some error(s)"
} -returnCodes error -result {the deck's log has no line for LU.a}
