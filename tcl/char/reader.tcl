# A Liberty reader for the files that snmdl::char writes, and table lookup

namespace eval snmdl::liberty {}

# Tokens of Liberty text: words, quoted strings and punctuation
proc snmdl::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        set rest [string range $text $at end]
        if {[regexp {^\s+} $rest space]} {
            incr at [string length $space]
        } elseif {[regexp {^"([^"]*)"} $rest whole inner]} {
            lappend tokens [list string $inner]
            incr at [string length $whole]
        } elseif {[regexp {^[(){}:;,]} $rest mark]} {
            lappend tokens [list mark $mark]
            incr at
        } elseif {[regexp {^[A-Za-z0-9_.+\-!&|^*\[\]']+} $rest word]} {
            lappend tokens [list word $word]
            incr at [string length $word]
        } else {
            error "Liberty: cannot read '[string range $rest 0 20]'"
        }
    }
    return $tokens
}

# The whole text as one group: {name args body}, body a list of
# {attr NAME VALUE}, {complex NAME ARGS} and {group NAME ARGS BODY}
proc snmdl::liberty::parse {text} {
    variable tokens [tokens $text]
    variable at 0
    set body [statements 1]
    if {[llength $body] != 1 || [lindex $body 0 0] ne "group"} {
        error "Liberty: expected one library group"
    }
    return [lrange [lindex $body 0] 1 end]
}

proc snmdl::liberty::peek {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        return {end {}}
    }
    return [lindex $tokens $at]
}

proc snmdl::liberty::take {kind {value ""}} {
    variable at
    set token [peek]
    if {[lindex $token 0] ne $kind || ($value ne "" && [lindex $token 1] ne $value)} {
        error "Liberty: expected $kind $value, found '[lindex $token 1]' (token $at)"
    }
    incr at
    return [lindex $token 1]
}

proc snmdl::liberty::statements {top} {
    set body {}
    while 1 {
        set token [peek]
        if {[lindex $token 0] eq "end"} {
            if {!$top} {
                error "Liberty: a group is not closed"
            }
            return $body
        }
        if {$token eq {mark \}}} {
            if {$top} {
                error "Liberty: a '\}' closes nothing"
            }
            take mark \}
            return $body
        }
        set name [take word]
        if {[peek] eq {mark :}} {
            take mark :
            set token [peek]
            if {[lindex $token 0] ni {word string}} {
                error "Liberty: $name has no value"
            }
            take [lindex $token 0]
            take mark \;
            lappend body [list attr $name [lindex $token 1]]
            continue
        }
        take mark (
        set args {}
        while {[peek] ne {mark )}} {
            set token [peek]
            if {[lindex $token 0] ni {word string}} {
                error "Liberty: $name has a garbled argument '[lindex $token 1]'"
            }
            take [lindex $token 0]
            lappend args [lindex $token 1]
            if {[peek] eq {mark ,}} {
                take mark ,
            }
        }
        take mark )
        if {[peek] eq {mark \{}} {
            take mark \{
            lappend body [list group $name $args [statements 0]]
        } else {
            take mark \;
            lappend body [list complex $name $args]
        }
    }
}

# Groups of a kind in a body, as {name args body}
proc snmdl::liberty::groups {body kind} {
    set found {}
    foreach entry $body {
        if {[lindex $entry 0] eq "group" && [lindex $entry 1] eq $kind} {
            lappend found [lrange $entry 1 end]
        }
    }
    return $found
}

proc snmdl::liberty::group {body kind name} {
    foreach found [groups $body $kind] {
        if {[lindex $found 1 0] eq $name} {
            return $found
        }
    }
    error "Liberty: no $kind ($name)"
}

proc snmdl::liberty::attribute {body name} {
    set values {}
    foreach entry $body {
        if {[lindex $entry 0] eq "attr" && [lindex $entry 1] eq $name} {
            lappend values [lindex $entry 2]
        }
    }
    if {[llength $values] != 1} {
        error "Liberty: [llength $values] values of $name, expected one"
    }
    return [lindex $values 0]
}

# Whether a body holds an attribute
proc snmdl::liberty::has {body name} {
    foreach entry $body {
        if {[lindex $entry 0] eq "attr" && [lindex $entry 1] eq $name} {
            return 1
        }
    }
    return 0
}

# The leakage_power_unit of a library body, in W
proc snmdl::liberty::leakage_unit {top} {
    set unit [string trim [attribute $top leakage_power_unit] \"]
    if {![regexp {^(1|10|100)(f|p|n|u|m|)W$} $unit -> size scale]} {
        error "leakage_power_unit '$unit' is not one of 1, 10 or 100 fW to W"
    }
    return [expr {$size * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $scale]}]
}

# A table group as {index_1 index_2 rows}, numbers as read
proc snmdl::liberty::table {body} {
    set parts [dict create]
    foreach entry $body {
        if {[lindex $entry 0] eq "complex"} {
            if {[dict exists $parts [lindex $entry 1]]} {
                error "Liberty: a table gives [lindex $entry 1] twice"
            }
            dict set parts [lindex $entry 1] [lmap item [lindex $entry 2] {numbers $item}]
        }
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $parts $key]} {
            error "Liberty: a table has no $key"
        }
    }
    set slews [lindex [dict get $parts index_1] 0]
    set loads [lindex [dict get $parts index_2] 0]
    set rows [dict get $parts values]
    if {[llength $rows] != [llength $slews]} {
        error "Liberty: a table has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "Liberty: a table row has [llength $row] values for [llength $loads] loads"
        }
    }
    return [list $slews $loads $rows]
}

proc snmdl::liberty::numbers {text} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item] || [string match -nocase *nan* $item]
                || [string match -nocase *inf* $item]} {
            error "Liberty: '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# Bilinear lookup inside the table; a point outside its index is an error
proc snmdl::liberty::lookup {table slew load} {
    lassign $table slews loads rows
    lassign [bracket $slews $slew slew] k0 k1 u
    lassign [bracket $loads $load load] j0 j1 w
    set a [lindex $rows $k0 $j0]
    set b [lindex $rows $k0 $j1]
    set c [lindex $rows $k1 $j0]
    set d [lindex $rows $k1 $j1]
    return [expr {(1 - $u) * ((1 - $w) * $a + $w * $b) + $u * ((1 - $w) * $c + $w * $d)}]
}

proc snmdl::liberty::bracket {index value what} {
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {$high <= $low} {
            error "Liberty: the $what index [join $index {, }] does not rise"
        }
    }
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$value < $first * (1 - 1e-9) || $value > $last * (1 + 1e-9)} {
        error "Liberty: $what $value lies outside the table's $first to $last"
    }
    for {set k 0} {$k < [llength $index] - 1} {incr k} {
        set low [lindex $index $k]
        set high [lindex $index $k+1]
        if {$value <= $high || $k == [llength $index] - 2} {
            set share [expr {($value - $low) / ($high - $low)}]
            return [list $k [expr {$k + 1}] [expr {min(1.0, max(0.0, $share))}]]
        }
    }
    return [list 0 0 0.0]
}

# Every timing arc of a library: {cell pin related sense cell_rise cell_fall
# rise_transition fall_transition}, the tables as from table
proc snmdl::liberty::arcs {library} {
    set found {}
    foreach cell [groups [lindex $library 2] cell] {
        set name [lindex $cell 1 0]
        foreach pin [groups [lindex $cell 2] pin] {
            foreach timing [groups [lindex $pin 2] timing] {
                set entry [dict create cell $name pin [lindex $pin 1 0] \
                    related [attribute [lindex $timing 2] related_pin] \
                    sense [attribute [lindex $timing 2] timing_sense]]
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set tables [groups [lindex $timing 2] $kind]
                    if {[llength $tables] == 1} {
                        dict set entry $kind [table [lindex $tables 0 2]]
                    }
                }
                lappend found $entry
            }
        }
    }
    return $found
}

proc snmdl::liberty::read {path} {
    if {![file readable $path]} {
        error "no Liberty $path"
    }
    set fd [open $path]
    set text [::read $fd]
    close $fd
    return [parse $text]
}
