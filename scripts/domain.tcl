source [file join [file dirname [file normalize [info script]]] libparse.tcl]

namespace eval domain {
    # Words that start a statement this reader does not take are keywords, so that such a statement fails as
    # unread rather than being taken for an instance of a cell named 'reg'.
    variable keywords {
        module endmodule input output inout wire tri assign reg logic integer real time parameter localparam defparam
        supply0 supply1 tri0 tri1 wand wor always initial function task generate genvar specify begin end
    }

    # netlist tokens
    # Each token is {kind text offset}: word, name (an escaped identifier, without its backslash), number,
    # constant or mark. One regexp cuts the whole text, as a loop of regexps over a routed block's netlist
    # takes seconds. An escaped identifier runs to the next white space and may hold '//' or '/*', so comments
    # are cut as tokens too; a token cut inside a block comment that runs past its end starts a new cut there.
    proc verilog_tokens {path text} {
        set pattern {//[^\n]*|/\*|\(\*|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+|\S}
        set tokens {}
        set from 0
        while {$from ne {}} {
            set spans [regexp -all -indices -inline -start $from $pattern $text]
            set from {}
            set comment_end -1
            foreach span $spans {
                lassign $span first last
                if {$first <= $comment_end} {
                    if {$last > $comment_end} {
                        set from [expr {$comment_end + 1}]
                        break
                    }
                    continue
                }
                set word [string range $text $first $last]
                set head [string index $word 0]
                if {[string match {[A-Za-z_]} $head]} {
                    lappend tokens [list word $word $first]
                } elseif {$head eq "\\"} {
                    lappend tokens [list name [string range $word 1 end] $first]
                } elseif {$word in {/* (*}} {
                    set closing [expr {$word eq "/*" ? "*/" : "*)"}]
                    set end [string first $closing $text [expr {$first + 2}]]
                    if {$end < 0} {
                        error "$path:[line_of $text $first]: a comment or attribute is never closed"
                    }
                    set comment_end [expr {$end + 1}]
                } elseif {[string match //* $word]} {
                    continue
                } elseif {[string match {[0-9]} $head]} {
                    lappend tokens [list [expr {[string first ' $word] < 0 ? "number" : "constant"}] $word $first]
                } elseif {[string length $word] == 1 && [string first $word "\[\](){}.,;:="] >= 0} {
                    lappend tokens [list mark $word $first]
                } else {
                    error "$path:[line_of $text $first]: cannot read '$word'"
                }
            }
        }
        return $tokens
    }

    proc line_of {text offset} {
        expr {[regexp -all {\n} [string range $text 0 $offset]] + 1}
    }

    # token reader
    proc token {} {
        variable reading
        lindex [dict get $reading tokens] [dict get $reading at]
    }

    proc advance {} {
        variable reading
        dict incr reading at
    }

    proc failure {message {here {}}} {
        variable reading
        if {$here eq {}} {
            set here [token]
        }
        if {$here eq {}} {
            error "[dict get $reading path]: $message at the end of the file"
        }
        set line [line_of [dict get $reading text] [lindex $here 2]]
        error "[dict get $reading path]:$line: $message at '[lindex $here 1]'"
    }

    proc expect {text} {
        if {[lindex [token] 0] ni {word mark} || [lindex [token] 1] ne $text} {
            failure "expected '$text'"
        }
        advance
    }

    proc at_mark {text} {
        expr {[lindex [token] 0] eq "mark" && [lindex [token] 1] eq $text}
    }

    proc identifier {} {
        variable keywords
        lassign [token] kind text
        if {$kind eq "name" || ($kind eq "word" && $text ni $keywords)} {
            advance
            return $text
        }
        failure "expected a name"
    }

    proc number {} {
        lassign [token] kind text
        if {$kind ne "number"} {
            failure "expected a number"
        }
        advance
        scan $text %d
    }

    # constant bits, most significant first
    proc constant_bits {text} {
        regexp {^([0-9]+)'(.)(.*)$} $text -> width base digits
        set width [scan $width %d]
        set digits [string map {_ {}} [string tolower $digits]]
        switch -- [string tolower $base] {
            b {set size 1}
            o {set size 3}
            h {set size 4}
            d {
                if {![regexp {^[0-9]+$} $digits]} {
                    failure "cannot read the constant"
                }
                set value [scan $digits %lld]
                set binary {}
                while {[string length $binary] < $width} {
                    set binary "[expr {$value & 1}]$binary"
                    set value [expr {$value >> 1}]
                }
                return [lmap bit [split $binary {}] {list constant "1'b$bit"}]
            }
        }
        set binary {}
        foreach digit [split $digits {}] {
            if {$digit in {x z}} {
                append binary [string repeat $digit $size]
            } elseif {[scan $digit %x value] != 1 || $value >= (1 << $size)} {
                failure "cannot read the constant"
            } else {
                append binary [string range [format %04b $value] end-[expr {$size - 1}] end]
            }
        }
        if {[string length $binary] < $width} {
            set binary "[string repeat 0 [expr {$width - [string length $binary]}]]$binary"
        }
        set binary [string range $binary end-[expr {$width - 1}] end]
        lmap bit [split $binary {}] {list constant "1'b$bit"}
    }

    # the bits of a net, a bit, a part, a constant or a concatenation, each {net KEY} or {constant TEXT}
    proc expression {} {
        variable reading
        if {[at_mark "\{"]} {
            advance
            set bits [expression]
            while {[at_mark ,]} {
                advance
                lappend bits {*}[expression]
            }
            expect "\}"
            return $bits
        }
        if {[lindex [token] 0] eq "constant"} {
            set bits [constant_bits [lindex [token] 1]]
            advance
            return $bits
        }
        set here [token]
        set name [identifier]
        if {![dict exists $reading nets $name]} {
            failure "a net that is not declared" $here
        }
        set range [dict get $reading nets $name range]
        if {![at_mark "\["]} {
            return [lmap key [dict get $reading nets $name bits] {list net $key}]
        }
        advance
        set from [number]
        set to $from
        if {[at_mark :]} {
            advance
            set to [number]
        }
        expect "\]"
        if {$range eq {}} {
            failure "a bit of a net that is no bus" $here
        }
        set bits {}
        set step [expr {$from >= $to ? -1 : 1}]
        for {set index $from} {$index != $to + $step} {incr index $step} {
            set key "$name\[$index\]"
            if {$key ni [dict get $reading nets $name bits]} {
                failure "no bit $index in the bus" $here
            }
            lappend bits [list net $key]
        }
        return $bits
    }

    proc declaration {kind} {
        variable reading
        set range {}
        if {[at_mark "\["]} {
            advance
            set msb [number]
            expect :
            set lsb [number]
            expect "\]"
            set range [list $msb $lsb]
        }
        while 1 {
            set here [token]
            set name [identifier]
            if {[dict exists $reading nets $name]} {
                set earlier [dict get $reading nets $name]
                # A port may be declared again as a wire (synthesis) or as tri (a tristate output).
                if {$kind ni {wire tri} || [dict get $earlier kind] ni {input output inout}
                    || [dict get $earlier range] ne $range} {
                    failure "a net declared twice" $here
                }
            } else {
                if {$range eq {}} {
                    set keys [list $name]
                } else {
                    lassign $range msb lsb
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    set keys {}
                    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
                        lappend keys "$name\[$index\]"
                    }
                }
                foreach key $keys {
                    if {[dict exists $reading bits $key]} {
                        failure "a bit declared twice, $key," $here
                    }
                    dict set reading bits $key $name
                }
                dict set reading nets $name [dict create kind $kind range $range bits $keys]
            }
            if {[at_mark ,]} {
                advance
                continue
            }
            expect ";"
            return
        }
    }

    proc assignment {} {
        variable reading
        while 1 {
            set left [expression]
            expect =
            set right [expression]
            if {[llength $left] != [llength $right]} {
                failure "an assign of [llength $right] bits to [llength $left] bits"
            }
            foreach bit $left {
                if {[lindex $bit 0] ne "net"} {
                    failure "an assign to a constant"
                }
            }
            dict lappend reading assigns [list $left $right]
            if {[at_mark ,]} {
                advance
                continue
            }
            expect ";"
            return
        }
    }

    proc instance {} {
        variable reading
        set offset [lindex [token] 2]
        set cell [identifier]
        set name [identifier]
        expect (
        set connections {}
        if {![at_mark )]} {
            while 1 {
                expect .
                set here [token]
                set pin [identifier]
                if {[dict exists $connections $pin]} {
                    failure "a pin connected twice" $here
                }
                expect (
                set bits {}
                if {![at_mark )]} {
                    set bits [expression]
                }
                expect )
                dict set connections $pin $bits
                if {[at_mark ,]} {
                    advance
                    continue
                }
                break
            }
        }
        expect )
        expect ";"
        dict lappend reading instances [dict create name $name cell $cell connections $connections offset $offset]
    }

    proc read_netlist {path} {
        variable reading
        variable keywords
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set file [open $path]
        set text [read $file]
        close $file
        set reading [dict create path $path text $text tokens [verilog_tokens $path $text] at 0 \
            nets {} bits {} header {} instances {} assigns {}]

        # header
        expect module
        dict set reading module [identifier]
        if {[at_mark (]} {
            advance
            if {![at_mark )]} {
                dict lappend reading header [identifier]
                while {[at_mark ,]} {
                    advance
                    dict lappend reading header [identifier]
                }
            }
            expect )
        }
        expect ";"

        # statements
        while 1 {
            lassign [token] kind text
            if {$kind eq {}} {
                failure "no endmodule"
            }
            if {$kind eq "word" && $text eq "endmodule"} {
                advance
                break
            }
            if {$kind eq "word" && $text in {input output inout wire tri}} {
                advance
                declaration $text
            } elseif {$kind eq "word" && $text eq "assign"} {
                advance
                assignment
            } elseif {$kind eq "name" || ($kind eq "word" && $text ni $keywords)} {
                instance
            } else {
                failure "cannot read the statement"
            }
        }
        if {[token] ne {}} {
            failure "text after endmodule"
        }

        # ports against declarations
        set ports [dict get $reading header]
        foreach port $ports {
            if {![dict exists $reading nets $port] || [dict get $reading nets $port kind] ni {input output inout}} {
                error "$path: the port $port has no input, output or inout declaration"
            }
        }
        dict for {name net} [dict get $reading nets] {
            if {[dict get $net kind] in {input output inout} && $name ni $ports} {
                error "$path: $name is declared [dict get $net kind] but is not in the module's port list"
            }
        }
        return $reading
    }

    # pins of each cell: direction (or power), and the data pins of level shifters
    proc is_true {group key} {
        foreach pair [lindex $group 2] {
            if {[lindex $pair 0] eq $key} {
                return [expr {[lindex $pair 1] eq "true"}]
            }
        }
        return 0
    }

    proc library_cells {path} {
        set cells [dict create]
        foreach cell [groups_of [read_liberty $path] cell] {
            set pins [dict create]
            set data {}
            foreach pin [groups_of $cell pin] {
                foreach name [lindex $pin 1] {
                    dict set pins $name [attribute $pin direction]
                    if {[is_true $pin level_shifter_data_pin]} {
                        lappend data $name
                    }
                }
            }
            foreach pin [groups_of $cell pg_pin] {
                dict set pins [lindex $pin 1] power
            }
            set shifter [is_true $cell is_level_shifter]
            if {$shifter && $data eq {}} {
                error "$path: the level shifter [lindex $cell 1] has no level_shifter_data_pin"
            }
            if {!$shifter} {
                set data {}
            }
            dict set cells [lindex $cell 1] [dict create pins $pins data $data]
        }
        return $cells
    }

    # nets joined by assign
    proc root {key} {
        variable parents
        set path {}
        while {[dict get $parents $key] ne $key} {
            lappend path $key
            set key [dict get $parents $key]
        }
        foreach step $path {
            dict set parents $step $key
        }
        return $key
    }

    proc join_nets {first second} {
        variable parents
        set first [root $first]
        set second [root $second]
        if {$first ne $second} {
            dict set parents $first $second
        }
    }

    # The ports given are bits such as vin[3] or escaped names such as \vin[3]; the name of a bus stands for all its bits.
    proc low_bits {netlist ports} {
        set bits {}
        foreach port $ports {
            set port [string trimleft $port \\]
            if {[dict exists $netlist nets $port]} {
                set owner $port
                set keys [dict get $netlist nets $port bits]
            } elseif {[dict exists $netlist bits $port]} {
                set owner [dict get $netlist bits $port]
                set keys [list $port]
            } else {
                error "the netlist has no port $port"
            }
            set kind [dict get $netlist nets $owner kind]
            if {$kind ne "input"} {
                error "$port is [expr {$kind eq "wire" ? "a wire" : "an $kind"}], not an input port"
            }
            lappend bits {*}$keys
        }
        if {$bits eq {}} {
            error "no 1.2 V port is named"
        }
        lsort -unique $bits
    }

    proc instance_error {netlist instance message} {
        set line [line_of [dict get $netlist text] [dict get $instance offset]]
        error "[dict get $netlist path]:$line: $message (instance [dict get $instance name])"
    }

    # the foreign pins' lines and their count
    proc check_domain {netlist_path liberty_path args} {
        variable parents
        set netlist [read_netlist $netlist_path]
        set cells [library_cells $liberty_path]
        set low [low_bits $netlist $args]

        # nodes and members
        # A constant is a node of its own wherever it appears, so two pins tied to 1'b0 share no net.
        set parents [dict create]
        foreach key [dict keys [dict get $netlist bits]] {
            dict set parents $key $key
        }
        set members {}
        set constants 0
        foreach port [dict get $netlist header] {
            set kind [dict get $netlist nets $port kind]
            foreach key [dict get $netlist nets $port bits] {
                lappend members [dict create node $key what "port $key" role "$kind port" net $key port $key]
            }
        }
        foreach instance [dict get $netlist instances] {
            set name [dict get $instance name]
            set cell [dict get $instance cell]
            if {![dict exists $cells $cell]} {
                instance_error $netlist $instance "the Liberty has no cell $cell"
            }
            set pins [dict get $cells $cell pins]
            set data [dict get $cells $cell data]
            dict for {pin bits} [dict get $instance connections] {
                if {![dict exists $pins $pin]} {
                    instance_error $netlist $instance "$cell has no pin $pin"
                }
                if {[llength $bits] > 1} {
                    instance_error $netlist $instance "[llength $bits] bits on the pin $pin"
                }
            }
            foreach pin [dict keys $pins] {
                set bits {}
                if {[dict exists $instance connections $pin]} {
                    set bits [dict get $instance connections $pin]
                }
                if {$bits eq {}} {
                    if {$pin in $data} {
                        lappend members [dict create node {} what "$name/$pin cell $cell" role "level-shifter data pin" net "(unconnected)"]
                    }
                    continue
                }
                lassign [lindex $bits 0] kind net
                set node $net
                if {$kind eq "constant"} {
                    set node "#[incr constants]"
                    dict set parents $node $node
                }
                set role "[dict get $pins $pin] pin"
                if {$pin in $data} {
                    set role "level-shifter data pin"
                }
                lappend members [dict create node $node what "$name/$pin cell $cell" role $role net $net]
            }
        }
        foreach assign [dict get $netlist assigns] {
            lassign $assign left right
            foreach target $left source $right {
                lassign $source kind text
                if {$kind eq "constant"} {
                    set node "#[incr constants]"
                    dict set parents $node $node
                    lappend members [dict create node $node what "constant $text" role "constant" net [lindex $target 1]]
                    join_nets [lindex $target 1] $node
                } else {
                    join_nets [lindex $target 1] $text
                }
            }
        }

        # 1.2 V nets
        set groups [dict create]
        foreach key $low {
            dict lappend groups [root $key] $key
        }

        # foreign pins
        set lines {}
        foreach member $members {
            set node [dict get $member node]
            set group [expr {$node eq {} ? {} : [root $node]}]
            if {[dict get $member role] eq "level-shifter data pin"} {
                if {$group eq {} || ![dict exists $groups $group]} {
                    set where [expr {$group eq {} ? "with no net" : "on a net that joins no 1.2 V port"}]
                    lappend lines "foreign [dict get $member what] net [dict get $member net]: level-shifter data pin $where"
                }
                continue
            }
            if {$group eq {} || ![dict exists $groups $group]} {
                continue
            }
            set ports [dict get $groups $group]
            if {[dict exists $member port] && [dict get $member port] in $ports} {
                if {[llength $ports] > 1} {
                    set others [lsearch -all -inline -exact -not $ports [dict get $member port]]
                    lappend lines "foreign [dict get $member what] net [dict get $member net]: 1.2 V port joined to the 1.2 V port [join $others {, }]"
                }
                continue
            }
            lappend lines "foreign [dict get $member what] net [dict get $member net]: [dict get $member role] on the 1.2 V net of the port [join $ports {, }]"
        }
        list $lines [llength $lines]
    }
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/domain.tcl NETLIST LIBERTY PORT...; a PORT is one bit, vin\[3\], or a whole bus by its name, vin"
        exit 2
    }
    if {[catch {domain::check_domain {*}$argv} result]} {
        puts stderr "domain: $result"
        exit 2
    }
    lassign $result lines count
    foreach line $lines {
        puts $line
    }
    puts "foreign_pins = $count"
}
