# a decimal number, which nan and inf are not
proc is_number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}
