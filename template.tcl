# snmdl row template for SG13G2 CoreSite rows, and the check of a finished cell

namespace eval snmdl::template {
    # All lengths in um. The row values were read off the kit's LEF
    # (sg13g2_stdcell.lef, SITE CoreSite) and its GDS (sg13g2_inv_1 and
    # sg13g2_tielo layer by layer), so MDL cells abut kit cells.
    variable values [dict create \
        site CoreSite \
        row_height 3.78 \
        site_width 0.48 \
        track_pitch 0.42 \
        rail_width 0.44 \
        nwell_bottom 1.75 \
        nwell_above_row 0.39 \
        nwell_side 0.24 \
        psd_tie {-0.18 0.18} \
        psd_pmos {1.76 3.60} \
        psd_side 0.07 \
        tie_vss {-0.15 0.15} \
        tie_vdd {3.63 3.93} \
        slice_tracks 8 \
        bit_tracks {1 3 5} \
        pin_tracks {2 6} \
        tap_spacing 20.0]

    # GDS layer numbers of the kit
    variable layers [dict create \
        Activ {1 0} GatPoly {5 0} Cont {6 0} Metal1 {8 0} pSD {14 0} \
        NWell {31 0} EXTBlock {111 0} prBoundary {189 4}]
}

proc snmdl::template::values {} {
    variable values
    return $values
}

# ---------------------------------------------------------------- GDS reading

# The records of a GDS file as a flat list of record type (two bytes, as
# hex such as 0606) and the whole record, header included. A file that does
# not split into whole records is an error.
proc snmdl::template::gds_records {path} {
    if {![file readable $path]} {
        error "cannot read GDS file $path"
    }
    set fd [open $path rb]
    set data [read $fd]
    close $fd
    set records {}
    set offset 0
    set length [string length $data]
    while {$offset < $length} {
        if {$offset + 4 > $length} {
            error "GDS file $path ends inside a record header"
        }
        binary scan $data @${offset}SuSu size kind
        if {$size < 4 || $offset + $size > $length} {
            error "GDS file $path has a bad record length at byte $offset"
        }
        lappend records [format %04X $kind] \
            [string range $data $offset [expr {$offset + $size - 1}]]
        incr offset $size
    }
    return $records
}

# Read the boundaries of one cell of a GDS file into a dict of
# "LAYER DATATYPE" -> list of rectangles {x1 y1 x2 y2} in um. Only what
# Magic writes for a flat cell is accepted: rectangles, text and nothing
# else. Anything else is an error, never skipped.
proc snmdl::template::read_gds {path {cellname ""}} {
    set unit_um 0.001
    set cells [dict create]
    set current ""
    set element ""
    set layer ""
    set datatype ""
    set ended 0
    foreach {kind record} [gds_records $path] {
        set body [string range $record 4 end]
        switch -- [string range $kind 0 1] {
            03 {
                # UNITS: user units per database unit, metres per database unit
                set unit_um [expr {[real8 $body 8] * 1e6}]
            }
            06 {
                set current [string trimright $body "\0"]
                dict set cells $current [dict create]
            }
            07 { set current "" }
            08 { set element boundary; set layer ""; set datatype "" }
            0C { set element text }
            0A - 0B - 09 - 2D {
                set code [string range $kind 0 1]
                set what [dict get {0A SREF 0B AREF 09 PATH 2D BOX} $code]
                error "GDS file $path holds an element this check does not read ($what, record $code)"
            }
            0D { binary scan $body Su layer }
            0E { binary scan $body Su datatype }
            10 {
                if {$element eq "boundary"} {
                    binary scan $body I* coordinates
                    set rect [to_rect $coordinates $unit_um]
                    if {$rect eq ""} {
                        error "GDS file $path holds a boundary on $layer/$datatype that is not a rectangle"
                    }
                    dict update cells $current shapes {
                        dict lappend shapes "$layer $datatype" $rect
                    }
                }
            }
            11 { set element "" }
            04 { set ended 1; break }
        }
    }
    if {!$ended} {
        error "GDS file $path has no ENDLIB record"
    }
    if {[dict size $cells] == 0} {
        error "GDS file $path holds no cell"
    }
    if {$cellname eq ""} {
        if {[dict size $cells] != 1} {
            error "GDS file $path holds [dict size $cells] cells; name one"
        }
        set cellname [lindex [dict keys $cells] 0]
    }
    if {![dict exists $cells $cellname]} {
        error "GDS file $path has no cell $cellname"
    }
    return [dict get $cells $cellname]
}

# Read the text form of a cell's shapes, one "LAYER DATATYPE x1 y1 x2 y2"
# line (um) a rectangle, '#' lines and blank lines aside. Used for the
# template's own test cases; any other line is an error.
proc snmdl::template::read_shapes {path} {
    if {![file readable $path]} {
        error "cannot read shapes file $path"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set shapes [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 6} {
            error "$path:$number: expected LAYER DATATYPE x1 y1 x2 y2, got '$line'"
        }
        lassign $line layer datatype x1 y1 x2 y2
        foreach value [list $layer $datatype] {
            if {![string is integer -strict $value]} {
                error "$path:$number: '$value' is not a layer or datatype number"
            }
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a coordinate"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$path:$number: empty or inverted rectangle"
        }
        dict lappend shapes "$layer $datatype" [list $x1 $y1 $x2 $y2]
    }
    return $shapes
}

# GDS 8-byte real: sign, 7-bit excess-64 exponent of 16, 56-bit mantissa
proc snmdl::template::real8 {bytes offset} {
    binary scan $bytes @${offset}Wu whole
    set first [expr {($whole >> 56) & 0xff}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {($whole & 0x00FFFFFFFFFFFFFF) / double(0x0100000000000000)}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

proc snmdl::template::to_rect {coordinates unit_um} {
    if {[llength $coordinates] != 10} {
        return ""
    }
    set xs {}
    set ys {}
    foreach {x y} [lrange $coordinates 0 7] {
        lappend xs $x
        lappend ys $y
    }
    if {[lindex $coordinates 8] != [lindex $coordinates 0] || [lindex $coordinates 9] != [lindex $coordinates 1]} {
        return ""
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    if {[llength $xs] != 2 || [llength $ys] != 2} {
        return ""
    }
    # a rectangle walks its corners in order, so each step changes one axis
    foreach {x0 y0} [lrange $coordinates 0 1] break
    for {set i 2} {$i < 10} {incr i 2} {
        set x1 [lindex $coordinates $i]
        set y1 [lindex $coordinates [expr {$i + 1}]]
        if {($x1 != $x0) && ($y1 != $y0)} {
            return ""
        }
        set x0 $x1
        set y0 $y1
    }
    set rect {}
    foreach v [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]] {
        lappend rect [expr {round($v * $unit_um * 1000.0) / 1000.0}]
    }
    return $rect
}

# ---------------------------------------------------------------- geometry

# Coordinates rounded to 0.1 nm, so sums such as 3.78 + 0.22 compare equal
proc snmdl::template::snap {rect} {
    set result {}
    foreach v $rect {
        lappend result [expr {round($v * 10000.0) / 10000.0}]
    }
    return $result
}

# Does the union of rects cover the rectangle target? Works on the grid of
# all edges, which is small for one cell.
proc snmdl::template::covers {rects target} {
    lassign [snap $target] tx1 ty1 tx2 ty2
    if {$tx2 <= $tx1 || $ty2 <= $ty1} {
        return 1
    }
    set xs [list $tx1 $tx2]
    set ys [list $ty1 $ty2]
    set clipped {}
    foreach r $rects {
        set r [snap $r]
        lassign $r x1 y1 x2 y2
        if {$x2 <= $tx1 || $x1 >= $tx2 || $y2 <= $ty1 || $y1 >= $ty2} {
            continue
        }
        lappend clipped $r
        foreach x [list $x1 $x2] {
            if {$x > $tx1 && $x < $tx2} { lappend xs $x }
        }
        foreach y [list $y1 $y2] {
            if {$y > $ty1 && $y < $ty2} { lappend ys $y }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            set hit 0
            foreach r $clipped {
                lassign $r x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                return 0
            }
        }
    }
    return 1
}

# Is every rect inside one of the rectangles in allowed?
proc snmdl::template::inside {rects allowed} {
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set ok 0
        foreach a $allowed {
            lassign $a ax1 ay1 ax2 ay2
            if {$x1 >= $ax1 - 1e-6 && $y1 >= $ay1 - 1e-6 && $x2 <= $ax2 + 1e-6 && $y2 <= $ay2 + 1e-6} {
                set ok 1
                break
            }
        }
        if {!$ok} {
            return 0
        }
    }
    return 1
}

# The y intervals that the union of rects covers along the vertical line at x
proc snmdl::template::cut_at {rects x} {
    set spans {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x > $x1 && $x < $x2} {
            lappend spans [list $y1 $y2]
        }
    }
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span lo hi
        if {[llength $merged] && $lo <= [lindex $merged end 1] + 1e-6} {
            set last [lindex $merged end]
            lset merged end [list [lindex $last 0] [expr {max([lindex $last 1], $hi)}]]
        } else {
            lappend merged [list $lo $hi]
        }
    }
    return $merged
}

# ---------------------------------------------------------------- the check

proc snmdl::template::near {a b} {
    return [expr {abs($a - $b) < 0.0015}]
}

proc snmdl::template::get {shapes name} {
    variable layers
    set key [dict get $layers $name]
    if {[dict exists $shapes $key]} {
        return [dict get $shapes $key]
    }
    return {}
}

# Departures of one row cell from the template, as a list of strings.
# shapes is what read_gds returns.
proc snmdl::template::check_shapes {shapes} {
    variable values
    set t $values
    set found {}

    # abutment box
    set boundary [get $shapes prBoundary]
    if {[llength $boundary] != 1} {
        return [list "prBoundary: expected one rectangle, found [llength $boundary]"]
    }
    lassign [lindex $boundary 0] bx1 by1 bx2 by2
    if {![near $bx1 0] || ![near $by1 0]} {
        lappend found "origin: boundary starts at $bx1 $by1, not 0 0"
    }
    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    if {![near $height [dict get $t row_height]]} {
        lappend found "height: $height um, row is [dict get $t row_height] um"
    }
    set site [dict get $t site_width]
    set sites [expr {$width / $site}]
    if {$width <= 0 || ![near $sites [expr {round($sites)}]]} {
        lappend found "width: $width um is not a multiple of the $site um site"
    }

    # rails: at both cell edges Metal1 is exactly the two rails
    set rail [expr {[dict get $t rail_width] / 2.0}]
    set rails [list [list -$rail $rail] \
        [list [expr {$height - $rail}] [expr {$height + $rail}]]]
    set metal [get $shapes Metal1]
    foreach {edge x} [list left [expr {$bx1 + 0.0025}] right [expr {$bx2 - 0.0025}]] {
        set spans [cut_at $metal $x]
        set same [expr {[llength $spans] == 2}]
        if {$same} {
            foreach span $spans want $rails {
                foreach a $span b $want {
                    if {![near $a $b]} { set same 0 }
                }
            }
        }
        if {!$same} {
            lappend found "rails: Metal1 at the $edge edge spans {$spans}, expected {$rails}"
        }
    }
    foreach want $rails name {VSS VDD} {
        lassign $want y1 y2
        if {![covers $metal [list $bx1 $y1 $bx2 $y2]]} {
            lappend found "rails: the $name rail does not run the full width"
        }
    }

    # NWell is exactly one rectangle over the PMOS half
    set side [dict get $t nwell_side]
    set well [list [expr {$bx1 - $side}] [dict get $t nwell_bottom] \
        [expr {$bx2 + $side}] [expr {$height + [dict get $t nwell_above_row]}]]
    set nwell [get $shapes NWell]
    if {![covers $nwell $well] || ![inside $nwell [list $well]]} {
        lappend found "NWell: does not equal {$well}"
    }

    # pSD is exactly the tie strip and the PMOS strip
    set side [dict get $t psd_side]
    set strips {}
    foreach name {psd_tie psd_pmos} {
        lassign [dict get $t $name] y1 y2
        lappend strips [list [expr {$bx1 - $side}] $y1 [expr {$bx2 + $side}] $y2]
    }
    set psd [get $shapes pSD]
    foreach strip $strips name {tie PMOS} {
        if {![covers $psd $strip]} {
            lappend found "pSD: the $name strip {$strip} is not covered"
        }
    }
    if {![inside $psd $strips]} {
        lappend found "pSD: drawn outside the two strips"
    }

    # ties along the full width
    set activ [get $shapes Activ]
    foreach name {tie_vss tie_vdd} {
        lassign [dict get $t $name] y1 y2
        if {![covers $activ [list $bx1 $y1 $bx2 $y2]]} {
            lappend found "ties: Activ of $name does not cover the full width"
        }
    }
    return $found
}

# Departures of the cell in a GDS file; an unreadable file is an error
proc snmdl::template::check {path {cellname ""}} {
    return [check_shapes [read_gds $path $cellname]]
}
