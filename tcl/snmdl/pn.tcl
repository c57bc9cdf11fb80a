# PN MDL family: PMOS injector on the input, one multidrain NMOS driver

namespace eval snmdl::pn {
    namespace import ::snmdl::draw::*
}

# Injector and driver channel sizes in um. The library ratio comes from the
# sizing rule; see cells/pn_inv4.cdl for its status.
proc snmdl::pn::inv_defaults {} {
    return {drains 4 ratio 2 injector_w 0.5 injector_l 0.13 driver_l 0.13 name ""}
}

proc snmdl::pn::inv_name {params} {
    if {[dict get $params name] ne ""} {
        return [dict get $params name]
    }
    set name pn_inv[dict get $params drains]
    set library [dict get [inv_defaults] ratio]
    if {[dict get $params ratio] != $library} {
        append name _r[string map {. p} [dict get $params ratio]]
    }
    return $name
}

proc snmdl::pn::inv_check {params} {
    set drains [dict get $params drains]
    if {![string is integer -strict $drains] || $drains < 1 || $drains > 8} {
        error "pn_inv: -drains must be an integer from 1 to 8, not '$drains'"
    }
    set ratio [dict get $params ratio]
    if {![string is double -strict $ratio] || $ratio < 0.3 || $ratio > 8} {
        error "pn_inv: -ratio must be a number from 0.3 to 8, not '$ratio'"
    }
    # finger widths stay on the 5 nm grid
    set width [expr {$ratio * [dict get $params injector_w]}]
    if {abs($width * 200.0 - round($width * 200.0)) > 1e-6} {
        error "pn_inv: ratio $ratio gives a driver width off the 5 nm grid"
    }
}

# Driver width of one drain in um
proc snmdl::pn::driver_w {params} {
    set wn [expr {[dict get $params ratio] * [dict get $params injector_w] \
        * [dict get $params driver_l] / [dict get $params injector_l]}]
    return [expr {round($wn * 200.0) / 200.0}]
}

# Draw into the current (empty) edit cell. Returns the cell width.
#
# The driver gate runs straight along x at y = 0.75 to 0.88. Each drain is
# its own active finger above the gate, split from its neighbours by field
# oxide under the gate too, and all fingers merge below the gate into one
# source strip on VSS. Magic extracts one device per finger.
proc snmdl::pn::inv_draw {params} {
    set drains [dict get $params drains]
    set wn [driver_w $params]
    set wp [dict get $params injector_w]
    set lp [dict get $params injector_l]
    set ln [dict get $params driver_l]

    # injector: vertical active, gate along x, drain (A) below, source above
    set px1 0.30
    set px2 [expr {$px1 + $wp}]
    set gate_y1 2.55
    set gate_y2 [expr {$gate_y1 + $lp}]
    rect pdiff $px1 2.10 $px2 $gate_y1
    rect pmos $px1 $gate_y1 $px2 $gate_y2
    rect pdiff $px1 $gate_y2 $px2 3.10
    set pcx [expr {($px1 + $px2) / 2.0}]
    foreach x [cut_centres [expr {$px1 + 0.07}] [expr {$px2 - 0.07}]] {
        cut pdc $x 2.25
        cut pdc $x 2.94
    }
    rect poly 0.12 $gate_y1 $px1 $gate_y2
    rect poly $px2 $gate_y1 1.30 $gate_y2

    # VBP contact right of the injector
    rect poly 1.00 2.465 1.30 2.765
    cut pc 1.15 2.615
    rect metal1 1.02 2.20 1.28 3.20

    # injector source to VDD, drain down to the A contact
    rect metal1 0.39 2.81 0.71 3.78
    rect metal1 0.39 1.45 0.71 2.38

    # A contact and the poly down to the driver gate
    set gy1 0.75
    set gy2 [expr {$gy1 + $ln}]
    rect poly 0.40 $gy1 0.70 1.78
    cut pc $pcx 1.63

    # driver fingers
    set gap 0.26
    set x0 [expr {max(1.20, 1.59 - $wn / 2.0)}]
    set fingers {}
    for {set k 0} {$k < $drains} {incr k} {
        set x1 [expr {$x0 + $k * ($wn + $gap)}]
        lappend fingers [list $x1 [expr {$x1 + $wn}]]
    }
    set xs [lindex $fingers 0 0]
    set xe [lindex $fingers end 1]

    # source strip and its contacts to the VSS rail
    rect ndiff $xs 0.37 $xe 0.67
    foreach x [cut_centres [expr {$xs + 0.07}] [expr {$xe - 0.07}]] {
        cut ndc $x 0.52
    }
    rect metal1 $xs 0 $xe 0.65

    # gate, straight along x
    rect poly 0.70 $gy1 [expr {$xe + 0.18}] $gy2
    set outputs {}
    foreach finger $fingers {
        lassign $finger x1 x2
        rect ndiff $x1 0.67 $x2 $gy1
        rect nmos $x1 $gy1 $x2 $gy2
        rect ndiff $x1 $gy2 $x2 1.24
        foreach x [cut_centres [expr {$x1 + 0.07}] [expr {$x2 - 0.07}]] {
            cut ndc $x 1.08
        }
        rect metal1 [expr {$x1 + 0.02}] 0.95 [expr {$x2 - 0.02}] 1.21
        set cx [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$cx - 0.13}] 0.95 [expr {$cx + 0.13}] 3.20
        lappend outputs [list [expr {$cx - 0.13}] 0.95 [expr {$cx + 0.13}] 3.20]
    }

    set site [dict get [snmdl::template::values] site_width]
    set width [expr {ceil(($xe + 0.18 + 0.20) / $site - 1e-6) * $site}]
    snmdl::draw::row_frame $width

    # ports in the order of the schematic
    set index 1
    snmdl::draw::pin A $index 0.39 1.45 0.71 2.38 input signal
    snmdl::draw::pin VBP [incr index] 1.02 2.20 1.28 3.20 input signal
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

# Values for the hand-written CDL and Verilog templates
proc snmdl::pn::inv_views {params} {
    set outputs {}
    for {set k 0} {$k < [dict get $params drains]} {incr k} {
        lappend outputs Y$k
    }
    return [dict create \
        outputs $outputs \
        injector_w [dict get $params injector_w] \
        injector_l [dict get $params injector_l] \
        driver_w [driver_w $params] \
        driver_l [dict get $params driver_l] \
        inputs {A VBP} \
        function {!A}]
}
