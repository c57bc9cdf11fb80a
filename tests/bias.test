# The drawn rppd body of inj_bias against the resistor line of its CDL
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bias]
source [file join $root template.tcl]

# signoff's lvs does not compare resistor bodies, so this test does. The
# body is found as the kit's LVS deck finds rppd (res_derivations.lvs):
# PolyRes and EXTBlock and pSD and SalBlock, with no Activ or nSD on it.
# Its width is where the GatPoly contact heads meet it, its length the
# distance between the heads.
namespace eval rppd {
    variable layers {PolyRes {128 0} EXTBlock {111 0} pSD {14 0} SalBlock {28 0}
        GatPoly {5 0} Activ {1 0} nSD {7 0} nSD:block {7 21}}
    # half a GDS database unit, so only float noise passes
    variable tolerance 0.0005
}

proc rppd::rects {shapes name} {
    variable layers
    set key [dict get $layers $name]
    if {[dict exists $shapes $key]} {
        return [dict get $shapes $key]
    }
    return {}
}

# overlap of two rectangles with some area, or ""
proc rppd::clip {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 - $x1 < 1e-6 || $y2 - $y1 < 1e-6} {
        return ""
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rppd::bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# {w l} of the one rppd body of a cell, in um; shapes as read_gds returns them
proc rppd::body {shapes} {
    set polyres [rects $shapes PolyRes]
    if {[llength $polyres] != 1} {
        error "expected one PolyRes rectangle, found [llength $polyres]"
    }
    set body [lindex $polyres 0]
    foreach name {EXTBlock pSD SalBlock} {
        set over {}
        foreach rect [rects $shapes $name] {
            set part [clip $body $rect]
            if {$part ne ""} {
                lappend over $part
            }
        }
        if {[llength $over] == 0} {
            error "no $name on the PolyRes"
        }
        set body [bounds $over]
        if {![snmdl::template::covers $over $body]} {
            error "PolyRes and $name do not overlap in one rectangle"
        }
    }
    foreach name {Activ nSD nSD:block} {
        foreach rect [rects $shapes $name] {
            if {[clip $body $rect] ne ""} {
                error "$name lies on the rppd body {$body}"
            }
        }
    }

    # where GatPoly reaches past each side of the body: side -> intervals
    lassign $body bx1 by1 bx2 by2
    set sides [dict create]
    foreach g [rects $shapes GatPoly] {
        lassign $g gx1 gy1 gx2 gy2
        set across_y [list [expr {max($gy1, $by1)}] [expr {min($gy2, $by2)}]]
        set across_x [list [expr {max($gx1, $bx1)}] [expr {min($gx2, $bx2)}]]
        if {[lindex $across_y 1] - [lindex $across_y 0] > 1e-6} {
            if {$gx1 < $bx1 - 1e-6 && $gx2 > $bx1 - 1e-6} { dict lappend sides left $across_y }
            if {$gx2 > $bx2 + 1e-6 && $gx1 < $bx2 + 1e-6} { dict lappend sides right $across_y }
        }
        if {[lindex $across_x 1] - [lindex $across_x 0] > 1e-6} {
            if {$gy1 < $by1 - 1e-6 && $gy2 > $by1 - 1e-6} { dict lappend sides bottom $across_x }
            if {$gy2 > $by2 + 1e-6 && $gy1 < $by2 + 1e-6} { dict lappend sides top $across_x }
        }
    }
    set found [lsort [dict keys $sides]]
    if {$found eq {left right}} {
        set full [list $by1 $by2]
        set length [expr {$bx2 - $bx1}]
    } elseif {$found eq {bottom top}} {
        set full [list $bx1 $bx2]
        set length [expr {$by2 - $by1}]
    } else {
        error "expected contact heads on two opposite sides of the rppd body, found them on: $found"
    }

    # each head must meet the whole side, or the width is not one value
    dict for {side spans} $sides {
        set lo [lindex $full 0]
        foreach span [lsort -real -index 0 $spans] {
            lassign $span a b
            if {$a > $lo + 1e-6} {
                break
            }
            set lo [expr {max($lo, $b)}]
        }
        if {$lo < [lindex $full 1] - 1e-6} {
            error "the $side head does not meet the whole [expr {[lindex $full 1] - [lindex $full 0]}] um side of the rppd body"
        }
    }
    set width [expr {[lindex $full 1] - [lindex $full 0]}]
    return [list [round $width] [round $length]]
}

proc rppd::round {value} {
    expr {round($value * 10000.0) / 10000.0}
}

# {w l} in um of the one rppd line of a CDL file
proc rppd::cdl {path} {
    if {![file readable $path]} {
        error "cannot read CDL file $path"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set found {}
    foreach line $lines {
        set words [split [string trim $line]]
        if {[string match {[Xx]*} [lindex $words 0]] && [lsearch -exact $words rppd] >= 0} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "$path: expected one rppd line, found [llength $found]"
    }
    set size [dict create]
    foreach word [lindex $found 0] {
        if {[regexp {^([wl])=(.*)$} $word -> key value]} {
            dict set size $key [um $path $value]
        }
    }
    foreach key {w l} {
        if {![dict exists $size $key]} {
            error "$path: the rppd line has no $key"
        }
    }
    return [list [dict get $size w] [dict get $size l]]
}

# a SPICE length in um: a number in metres, or with u or n after it
proc rppd::um {path text} {
    if {![regexp {^([-+0-9.eE]+)([un]?)$} $text -> number scale] || ![string is double -strict $number]} {
        error "$path: cannot read the length '$text'"
    }
    set factor [dict get {"" 1e6 u 1.0 n 1e-3} $scale]
    return [round [expr {$number * $factor}]]
}

# departures of the drawn {w l} from the CDL's, as a list of strings
proc rppd::compare {drawn schematic} {
    variable tolerance
    set found {}
    foreach key {w l} d $drawn s $schematic {
        if {abs($d - $s) > $tolerance} {
            lappend found "$key: drawn $d um, CDL $s um"
        }
    }
    return $found
}

proc shapes {case} {
    snmdl::template::read_shapes [file join $::cases $case.shapes]
}

set library_cdl [file join $root cells inj_bias.cdl]
set built [file join $root build gds inj_bias.gds]

# the library cell as make cells built it
test bias-1.1 {the drawn rppd of inj_bias agrees with cells/inj_bias.cdl} -body {
    rppd::compare [rppd::body [snmdl::template::read_gds $built]] [rppd::cdl $library_cdl]
} -result {}

test bias-1.2 {the drawn rppd of inj_bias agrees with its generated CDL} -body {
    rppd::compare [rppd::body [snmdl::template::read_gds $built]] \
        [rppd::cdl [file join $root build cdl inj_bias.cdl]]
} -result {}

# the measurement on hand-drawn bodies
test bias-2.1 {a 0.5 by 6 um body between two heads} -body {
    rppd::body [shapes clean]
} -result {0.5 6.0}

test bias-2.2 {a body 1 nm longer than the CDL is reported} -body {
    rppd::compare [rppd::body [shapes long]] [rppd::cdl [file join $cases six.cdl]]
} -result {{l: drawn 6.001 um, CDL 6.0 um}}

test bias-2.3 {a body 1 nm narrower than the CDL is reported} -body {
    rppd::compare [rppd::body [shapes narrow]] [rppd::cdl [file join $cases six.cdl]]
} -result {{w: drawn 0.499 um, CDL 0.5 um}}

test bias-2.4 {a body along y is measured along y} -body {
    rppd::body [shapes vertical]
} -result {0.5 6.0}

foreach {case message} {
    head_left_short  {the left head does not meet the whole*}
    head_right_short {the right head does not meet the whole*}
    one_head         {expected contact heads on two opposite sides*found them on: right}
    no_salblock      {no SalBlock on the PolyRes}
    salblock_notch   {PolyRes and SalBlock do not overlap in one rectangle}
    two_bodies       {expected one PolyRes rectangle, found 2}
    nsd              {nSD lies on the rppd body*}
} {
    test bias-3.$case "$case is an error" -body {
        rppd::body [shapes $case]
    } -returnCodes error -match glob -result $message
}

test bias-3.no_gds {a missing GDS file is an error} -body {
    rppd::body [snmdl::template::read_gds [file join $cases no_such_cell.gds]]
} -returnCodes error -match glob -result {cannot read GDS file*}

# the CDL side
test bias-4.1 {lengths in metres read as um} -body {
    rppd::cdl [file join $cases metres.cdl]
} -result {0.5 6.0}

foreach {case message} {
    garbled  {*cannot read the length 'six'}
    none     {*expected one rppd line, found 0}
    two      {*expected one rppd line, found 2}
    no_l     {*the rppd line has no l}
} {
    test bias-4.$case "a CDL with $case is an error" -body {
        rppd::cdl [file join $cases $case.cdl]
    } -returnCodes error -match glob -result $message
}

test bias-4.no_file {a missing CDL file is an error} -body {
    rppd::cdl [file join $cases no_such.cdl]
} -returnCodes error -match glob -result {cannot read CDL file*}

cleanupTests
