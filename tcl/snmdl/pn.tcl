# PN MDL family: PMOS injector on the input, one multidrain NMOS driver

namespace eval snmdl::pn {
    namespace import ::snmdl::draw::*
}

# Channel sizes in um. driver_w is one drain; it comes from the library
# sizing unless -driver_w or -ratio is given.
proc snmdl::pn::inv_defaults {} {
    return {drains 4 ratio {} driver_w {} injector_w 1.0 injector_l 0.25 driver_l 0.13 name ""}
}

# Driver width of one drain in the library cells
proc snmdl::pn::library_driver_w {} {
    return 0.65
}

# Driver width of one drain in um
proc snmdl::pn::driver_w {params} {
    set ratio [dict get $params ratio]
    set width [dict get $params driver_w]
    if {$ratio ne ""} {
        set wn [expr {$ratio * [dict get $params injector_w] \
            / [dict get $params injector_l] * [dict get $params driver_l]}]
        return [snap $wn]
    }
    if {$width ne ""} {
        return $width
    }
    return [library_driver_w]
}

proc snmdl::pn::inv_name {params} {
    if {[dict get $params name] ne ""} {
        return [dict get $params name]
    }
    set name pn_inv[dict get $params drains]
    set defaults [inv_defaults]
    if {[dict get $params ratio] ne ""} {
        append name _r[tag [dict get $params ratio]]
    } elseif {[driver_w $params] != [library_driver_w]} {
        append name _w[tag [driver_w $params]]
    }
    if {[dict get $params driver_l] != [dict get $defaults driver_l]} {
        append name _l[tag [dict get $params driver_l]]
    }
    foreach key {injector_w injector_l} {
        if {[dict get $params $key] != [dict get $defaults $key]} {
            append name _i[tag [dict get $params injector_w]]x[tag [dict get $params injector_l]]
            break
        }
    }
    return $name
}

proc snmdl::pn::inv_check {params} {
    set drains [dict get $params drains]
    if {![string is integer -strict $drains] || $drains < 1 || $drains > 8} {
        error "pn_inv: -drains must be an integer from 1 to 8, not '$drains'"
    }
    if {[dict get $params ratio] ne "" && [dict get $params driver_w] ne ""} {
        error "pn_inv: give -ratio or -driver_w, not both"
    }
    number pn_inv $params injector_w 0.3 16
    number pn_inv $params injector_l 0.13 1.0
    number pn_inv $params driver_l 0.13 0.3
    if {[dict get $params ratio] ne ""} {
        number pn_inv $params ratio 0.3 8
    }
    if {[dict get $params driver_w] ne ""} {
        number pn_inv $params driver_w 0.3 4
    }
    foreach key {injector_w injector_l driver_l driver_w} {
        set value [dict get $params $key]
        if {$value ne "" && ![on_grid $value]} {
            error "pn_inv: -$key $value is off the 5 nm grid"
        }
    }
    injector_fingers [dict get $params injector_w]
    set wn [driver_w $params]
    if {$wn < 0.3 || $wn > 4} {
        error "pn_inv: ratio [dict get $params ratio] gives a driver of $wn um, outside 0.3 to 4 um"
    }
}

# Finger count and width of the injector. Fingers stand vertically in the
# PMOS row, which holds at most 1.28 um of Activ under the gate ends.
proc snmdl::pn::injector_fingers {width} {
    return [fingers pn_inv $width 1.28]
}

# Draw into the current (empty) edit cell. Returns the cell width.
#
# The injector sits at the left in the PMOS row as folded fingers with
# vertical gates: source columns on VDD, drain columns on A, the gates
# joined by a poly bar below the Activ that ends in the VBP contact at the
# cell's left edge. The multidrain driver (snmdl::draw::multidrain) fills
# the NMOS row to the right.
proc snmdl::pn::inv_draw {params} {
    set drains [dict get $params drains]
    set wn [driver_w $params]
    set lp [dict get $params injector_l]
    set ln [dict get $params driver_l]
    lassign [injector_fingers [dict get $params injector_w]] count units

    # injector columns: even ones are sources, odd ones drains
    set ya 2.10
    set pitch [expr {$lp + 0.38}]
    set x_first 0.74
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend columns [snap [expr {$x_first + $k * $pitch}]]
    }
    set x_last [lindex $columns end]

    # injector fingers
    set bar_y1 1.77
    set bar_y2 1.92
    set yb [expr {$ya + $units / 200.0}]
    for {set k 0} {$k < $count} {incr k} {
        set xl [lindex $columns $k]
        set xr [lindex $columns [expr {$k + 1}]]
        set gx1 [expr {$xl + 0.19}]
        set gx2 [expr {$gx1 + $lp}]
        rect pdiff [expr {$xl - 0.15}] $ya $gx1 $yb
        rect pmos $gx1 $ya $gx2 $yb
        rect pdiff $gx2 $ya [expr {$xr + 0.15}] $yb
        rect poly $gx1 $bar_y1 $gx2 $ya
        rect poly $gx1 $yb $gx2 [expr {$yb + 0.18}]
    }

    # contacts and Metal1 of each column: sources up to VDD, drains down
    set centres [cuts [expr {$ya + 0.07}] [expr {$yb - 0.07}]]
    set drain_columns {}
    set k 0
    foreach x $columns {
        foreach y $centres {
            cut pdc $x $y
        }
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.08}] [expr {[lindex $centres 0] - 0.13}] [expr {$x + 0.08}] 3.78
        } else {
            rect metal1 [expr {$x - 0.08}] 1.31 [expr {$x + 0.08}] [expr {[lindex $centres end] + 0.13}]
            lappend drain_columns $x
        }
        incr k
    }

    # gate bar and the VBP contact at the left edge
    set gate_end [expr {[lindex $columns end-1] + 0.19 + $lp}]
    rect poly 0.20 $bar_y1 $gate_end $bar_y2
    rect poly 0.20 1.70 0.50 2.00
    cut pc 0.35 1.85
    rect metal1 0.22 1.72 0.48 3.20

    # A: drain columns down to a bar, a poly contact under the first drain
    # column, and the poly down to the driver gate
    set xa [lindex $drain_columns 0]
    set a_x1 [expr {$xa - 0.13}]
    set a_x2 [expr {max([lindex $drain_columns end] + 0.08, $xa + 0.13)}]
    rect metal1 $a_x1 1.31 $a_x2 1.57
    rect poly [expr {$xa - 0.15}] 1.29 [expr {$xa + 0.15}] 1.59
    cut pc $xa 1.44
    rect poly [expr {$xa - 0.15}] [driver_gate_y] [expr {$xa + 0.15}] 1.29

    # driver fingers start clear of the injector's Metal1 and the A bar
    set strip_edge [expr {max($x_last + 0.08, $a_x2) + 0.18}]
    set x0 [snap_up [expr {max($strip_edge + 0.13 - $wn / 2.0, $a_x2 + 0.18 - 0.02, $xa + 0.22)}]]
    lassign [multidrain $x0 $wn $ln $drains [expr {$xa - 0.15}]] xe outputs

    set site [dict get [snmdl::template::values] site_width]
    set width [expr {ceil(($xe + 0.18 + 0.20) / $site - 1e-6) * $site}]
    snmdl::draw::row_frame $width

    # ports in the order of the schematic
    set index 1
    snmdl::draw::pin A $index $a_x1 1.31 $a_x2 1.57 input signal
    snmdl::draw::pin VBP [incr index] 0.22 1.72 0.48 3.20 input signal
    set k 0
    foreach shape $outputs {
        snmdl::draw::pin Y$k [incr index] {*}$shape output signal
        incr k
    }
    set height [dict get [snmdl::template::values] row_height]
    snmdl::draw::pin VDD [incr index] 0 [expr {$height - 0.22}] $width [expr {$height + 0.22}] \
        inout power abutment
    snmdl::draw::pin VSS [incr index] 0 -0.22 $width 0.22 inout ground abutment
    return $width
}

# Ports, functions and the weakest pull-down path, and the sizes of the
# netlist template
proc snmdl::pn::inv_views {params} {
    set ports {A pin VBP bias}
    set functions {}
    for {set k 0} {$k < [dict get $params drains]} {incr k} {
        lappend ports Y$k nout
        lappend functions Y$k !A
    }
    lappend ports VDD power VSS ground
    return [dict create \
        ports $ports \
        functions $functions \
        weakest {A 1} \
        injector_w [dict get $params injector_w] \
        injector_l [dict get $params injector_l] \
        driver_w [driver_w $params] \
        driver_l [dict get $params driver_l]]
}
