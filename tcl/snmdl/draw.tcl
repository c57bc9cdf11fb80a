# Drawing helpers shared by the cell families (Magic, um coordinates)

namespace eval snmdl::draw {
    namespace export rect cut cut_centres cuts grid on_grid snap snap_up tag \
        number fingers multidrain driver_gate_y size_tags
}

proc snmdl::draw::um {value} {
    # Magic's internal grid is 5 nm; round before handing it a coordinate
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# While mirrored is on, shapes are reflected about the middle of the row
# and every device layer takes its opposite type, so an NP cell is drawn
# by the floor plan of its PN dual. The row frame and the rail pins are
# never mirrored.
namespace eval snmdl::draw {
    variable mirrored 0
    variable opposite {
        ndiff pdiff pdiff ndiff nmos pmos pmos nmos ndc pdc pdc ndc
        psubdiff nsubdiff nsubdiff psubdiff psc nsc nsc psc
    }
}

# Evaluate script in the caller with mirrored set to on (1) or off (0),
# restored afterwards even on an error
proc snmdl::draw::mirror {on script} {
    variable mirrored
    set saved $mirrored
    set mirrored $on
    catch {uplevel 1 $script} result options
    set mirrored $saved
    # one level up, so that return, break and continue act in the caller
    dict incr options -level
    return -options $options $result
}

# A rectangle as it is painted: y reflected about the middle of the row
# while mirrored
proc snmdl::draw::placed {x1 y1 x2 y2} {
    variable mirrored
    if {!$mirrored} {
        return [list $x1 $y1 $x2 $y2]
    }
    set height [dict get [snmdl::template::values] row_height]
    return [list $x1 [expr {$height - $y2}] $x2 [expr {$height - $y1}]]
}

proc snmdl::draw::rect {layer x1 y1 x2 y2} {
    variable mirrored
    variable opposite
    if {$mirrored && [dict exists $opposite $layer]} {
        set layer [dict get $opposite $layer]
    }
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# One contact cut of the given Magic contact type, centred on x y
proc snmdl::draw::cut {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Centres of as many cuts as fit between lo and hi at the contact pitch
proc snmdl::draw::cut_centres {lo hi {pitch 0.34}} {
    set count [expr {int(($hi - $lo + $pitch - 0.16) / $pitch + 1e-6)}]
    if {$count < 1} {
        error "no room for a contact between $lo and $hi"
    }
    set span [expr {($count - 1) * $pitch}]
    set first [expr {($lo + $hi - $span) / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$first + $i * $pitch}]
    }
    return $centres
}

# Lengths on Magic's 5 nm grid, as integers
proc snmdl::draw::grid {value} {
    return [expr {round($value * 200.0)}]
}

proc snmdl::draw::on_grid {value} {
    return [expr {abs($value * 200.0 - round($value * 200.0)) < 1e-6}]
}

proc snmdl::draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc snmdl::draw::snap_up {value} {
    return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]
}

# A length as it appears in a cell name: 0.65 gives 0p65
proc snmdl::draw::tag {value} {
    return [string map {. p} [format %g $value]]
}

# The name tags of a driver length and an injector that differ from the
# defaults: _lL and _iWxL
proc snmdl::draw::size_tags {params defaults} {
    set tags ""
    if {[dict get $params driver_l] != [dict get $defaults driver_l]} {
        append tags _l[tag [dict get $params driver_l]]
    }
    foreach key {injector_w injector_l} {
        if {[dict get $params $key] != [dict get $defaults $key]} {
            append tags _i[tag [dict get $params injector_w]]x[tag [dict get $params injector_l]]
            break
        }
    }
    return $tags
}

# An option value that must be a number from lo to hi
proc snmdl::draw::number {family params key lo hi} {
    set value [dict get $params $key]
    # NaN compares false both ways, so it must fail the range as a whole
    if {![string is double -strict $value] || !($value >= $lo && $value <= $hi)} {
        error "$family: -$key must be a number from $lo to $hi, not '$value'"
    }
    return $value
}

# Finger count and width (in grid units) of a folded injector: the fewest
# fingers of one width on the 5 nm grid, each from 0.3 um to most um
proc snmdl::draw::fingers {family width most} {
    set units [grid $width]
    set limit [grid $most]
    for {set count [expr {($units + $limit - 1) / $limit}]} {$count <= $units / 60} {incr count} {
        if {$units % $count == 0} {
            return [list $count [expr {$units / $count}]]
        }
    }
    error "$family: an injector of $width um does not split into equal fingers of 0.3 to $most um on the 5 nm grid"
}

# Contact centres between lo and hi on the grid. Only the first centre
# is snapped, because rounding each one alone can bring two cuts 5 nm too
# close. The centred row leaves at least 2.5 nm at each end whenever the
# first centre falls between grid points, so the snap stays inside.
proc snmdl::draw::cuts {lo hi} {
    set centres [cut_centres $lo $hi]
    set first [snap [lindex $centres 0]]
    set snapped {}
    for {set k 0} {$k < [llength $centres]} {incr k} {
        lappend snapped [expr {$first + $k * 0.34}]
    }
    return $snapped
}

# Lower edge of the multidrain driver's gate
proc snmdl::draw::driver_gate_y {} {
    return 0.75
}

# The multidrain NMOS driver in the lower half of the row. One straight
# gate runs along x from gate_x1 to 0.18 past the last finger. Each drain
# is its own active finger above the gate, split from its neighbours by
# field oxide under the gate too, and all fingers merge below the gate
# into one source strip on VSS, so Magic extracts one device per finger.
# Fingers are width wide from x0 on. Returns the right edge of the last
# finger and the Metal1 strap {x1 y1 x2 y2} of each drain.
proc snmdl::draw::multidrain {x0 width length drains gate_x1} {
    set gap 0.26
    set fingers {}
    for {set k 0} {$k < $drains} {incr k} {
        set x1 [snap [expr {$x0 + $k * ($width + $gap)}]]
        lappend fingers [list $x1 [snap [expr {$x1 + $width}]]]
    }
    set xs [lindex $fingers 0 0]
    set xe [lindex $fingers end 1]

    # source strip and its contacts to the VSS rail
    rect ndiff $xs 0.37 $xe 0.67
    foreach x [cuts [expr {$xs + 0.07}] [expr {$xe - 0.07}]] {
        cut ndc $x 0.52
    }
    rect metal1 $xs 0 $xe 0.65

    # gate, straight along x
    set gy1 [driver_gate_y]
    set gy2 [expr {$gy1 + $length}]
    rect poly $gate_x1 $gy1 [expr {$xe + 0.18}] $gy2
    set drain_y [expr {$gy2 + 0.19}]
    set straps {}
    foreach finger $fingers {
        lassign $finger x1 x2
        rect ndiff $x1 0.67 $x2 $gy1
        rect nmos $x1 $gy1 $x2 $gy2
        rect ndiff $x1 $gy2 $x2 [expr {$drain_y + 0.15}]
        foreach x [cuts [expr {$x1 + 0.07}] [expr {$x2 - 0.07}]] {
            cut ndc $x $drain_y
        }
        rect metal1 [expr {$x1 + 0.02}] [expr {$drain_y - 0.13}] [expr {$x2 - 0.02}] [expr {$drain_y + 0.13}]
        set sx [snap [expr {($x1 + $x2) / 2.0 - 0.13}]]
        set shape [list $sx [expr {$drain_y - 0.13}] [expr {$sx + 0.26}] 3.20]
        rect metal1 {*}$shape
        lappend straps $shape
    }
    return [list $xe $straps]
}

# Rails, ties, well and pSD of a row cell of the given width
proc snmdl::draw::row_frame {width} {
    mirror 0 {row_frame_unmirrored $width}
}

proc snmdl::draw::row_frame_unmirrored {width} {
    set t [snmdl::template::values]
    set height [dict get $t row_height]
    set rail [expr {[dict get $t rail_width] / 2.0}]

    # supply rails on Metal1
    rect metal1 0 -$rail $width $rail
    rect metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]

    # substrate tie under VSS, NWell tie under VDD
    lassign [dict get $t tie_vss] y1 y2
    rect psubdiff 0 $y1 $width $y2
    lassign [dict get $t tie_vdd] y3 y4
    rect nsubdiff 0 $y3 $width $y4
    set site [dict get $t site_width]
    for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
        cut psc $x 0
        cut nsc $x $height
    }

    # NWell over the PMOS half
    set side [dict get $t nwell_side]
    rect nwell -$side [dict get $t nwell_bottom] [expr {$width + $side}] \
        [expr {$height + [dict get $t nwell_above_row]}]

    # pSD strips, added to the GDS after Magic writes it
    set side [dict get $t psd_side]
    foreach name {psd_tie psd_pmos} {
        lassign [dict get $t $name] y1 y2
        box_after pSD -$side $y1 [expr {$width + $side}] $y2
    }

    # abutment box
    set box {}
    foreach v [list 0 0 $width $height] {
        lappend box [expr {round($v * 200.0)}]
    }
    units internal
    property FIXED_BBOX $box
    units microns
}

# Boxes of layers that Magic does not draw from its own types; they go
# into the GDS after Magic writes it (snmdl::finish_gds). Magic's mask hints
# would do the same, but this version loses them on save and, after some
# start-ups, in GDS output too.
proc snmdl::draw::box_after {layer x1 y1 x2 y2} {
    variable boxes
    set numbers [dict get $snmdl::template::layers $layer]
    lappend boxes [concat $numbers [list $x1 $y1 $x2 $y2]]
}

proc snmdl::draw::reset_boxes {} {
    variable boxes {}
}

proc snmdl::draw::boxes {} {
    variable boxes
    return $boxes
}

# Pins Y0, Y1 ... (Y for one strap) on the drain straps from index on, and the rails
# after them; returns the last index
proc snmdl::draw::drain_and_rail_pins {index straps width} {
    foreach shape $straps name [snmdl::library::drain_names [llength $straps]] {
        pin $name $index {*}$shape output signal
        incr index
    }
    return [rail_pins $index $width]
}

# The VDD and VSS rails as pins index and index + 1; returns the last
proc snmdl::draw::rail_pins {index width} {
    return [mirror 0 {rail_pins_unmirrored $index $width}]
}

proc snmdl::draw::rail_pins_unmirrored {index width} {
    set height [dict get [snmdl::template::values] row_height]
    set half [expr {[dict get [snmdl::template::values] rail_width] / 2.0}]
    pin VDD $index 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power abutment
    pin VSS [incr index] 0 -$half $width $half inout ground abutment
    return $index
}

# A port label on Metal1 over the given rectangle. Magic's port command
# fails with an empty message when called inside a proc, so it runs at
# global level.
proc snmdl::draw::pin {name index x1 y1 x2 y2 class use {shape ""}} {
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal1
    uplevel #0 [list port make $index]
    uplevel #0 [list port $name class $class]
    uplevel #0 [list port $name use $use]
    if {$shape ne ""} {
        uplevel #0 [list port $name shape $shape]
    }
}
