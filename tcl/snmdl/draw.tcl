# Drawing helpers shared by the cell families (Magic, um coordinates)

namespace eval snmdl::draw {
    namespace export rect cut cut_centres
}

proc snmdl::draw::um {value} {
    # Magic's internal grid is 5 nm; round before handing it a coordinate
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc snmdl::draw::rect {layer x1 y1 x2 y2} {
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

# Rails, ties, well and pSD of a row cell of the given width
proc snmdl::draw::row_frame {width} {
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

# A port label on Metal1 over the given rectangle. Magic's port command
# fails with an empty message when called inside a proc, so it runs at
# global level.
proc snmdl::draw::pin {name index x1 y1 x2 y2 class use {shape ""}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal1
    uplevel #0 [list port make $index]
    uplevel #0 [list port $name class $class]
    uplevel #0 [list port $name use $use]
    if {$shape ne ""} {
        uplevel #0 [list port $name shape $shape]
    }
}
