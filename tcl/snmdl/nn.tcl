# NN MDL family: NMOS injector on the input, one multidrain NMOS driver

namespace eval snmdl::nn {
    namespace import ::snmdl::draw::*
}

# Channel sizes in um. The injector has the length of the NMOS diode MND
# in inj_bias and fingers about as narrow, but less width in all, because
# at V_DS = VDD it carries more than MND at VBN. 2.04 um puts its current
# within a few % of the PMOS unit current (make bias, doc/bias.md). The
# driver width comes from the sizing sweep with A driven by np_oai22
# (doc/sizing_nn_buf.md).
proc snmdl::nn::buf_defaults {} {
    return {drains 2 driver_w 0.8 driver_l 0.13 injector_w 2.04 injector_l 0.2 name ""}
}

proc snmdl::nn::buf_name {params} {
    if {[dict get $params name] ne ""} {
        return [dict get $params name]
    }
    set name nn_buf
    set defaults [buf_defaults]
    if {[dict get $params drains] != [dict get $defaults drains]} {
        append name _d[dict get $params drains]
    }
    if {[dict get $params driver_w] != [dict get $defaults driver_w]} {
        append name _w[tag [dict get $params driver_w]]
    }
    return $name[size_tags $params $defaults]
}

proc snmdl::nn::buf_check {params} {
    set drains [dict get $params drains]
    if {![string is integer -strict $drains] || $drains < 1 || $drains > 8} {
        error "nn_buf: -drains must be an integer from 1 to 8, not '$drains'"
    }
    number nn_buf $params driver_w 0.3 4
    number nn_buf $params driver_l 0.13 0.3
    number nn_buf $params injector_w 0.3 4
    number nn_buf $params injector_l 0.13 1.0
    foreach key {driver_w driver_l injector_w injector_l} {
        set value [dict get $params $key]
        if {![on_grid $value]} {
            error "nn_buf: -$key $value is off the 5 nm grid"
        }
    }
    injector_fingers [dict get $params injector_w]
}

# Finger count and width of the injector. Its fingers, the gate bar and
# the contacts on the bar must stay below the NWell at 1.75 um, which
# leaves 0.79 um of Activ above the 0.48 um that pSD.j keeps free.
proc snmdl::nn::injector_fingers {width {family nn_buf}} {
    return [fingers $family $width 0.79]
}

# Draw into the current (empty) edit cell. Returns the cell width.
#
# Everything lies in the NMOS half. The injector sits at the left as folded
# fingers with vertical gates: source columns down to VSS, drain columns up
# to the A bar. A poly bar above the Activ joins the gates and ends in the
# VBN contact over the first source column. The A contact sits on the bar's
# level past the last column, and a narrow poly runs from it down to the
# multidrain driver's gate (snmdl::draw::multidrain) on the right.
proc snmdl::nn::buf_draw {params} {
    set drains [dict get $params drains]
    set wn [dict get $params driver_w]
    set ln [dict get $params driver_l]
    set li [dict get $params injector_l]
    lassign [injector_fingers [dict get $params injector_w]] count units

    # injector columns: even ones are sources, odd ones drains
    set ya 0.48
    set yb [expr {$ya + $units / 200.0}]
    set pitch [expr {$li + 0.38}]
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend columns [snap [expr {0.35 + $k * $pitch}]]
    }
    set x_first [lindex $columns 0]
    set x_last [lindex $columns end]

    # injector fingers, gates up to the bar
    set bar_y1 [expr {$yb + 0.18}]
    set bar_y2 [expr {$bar_y1 + 0.15}]
    for {set k 0} {$k < $count} {incr k} {
        set xl [lindex $columns $k]
        set xr [lindex $columns [expr {$k + 1}]]
        set gx1 [expr {$xl + 0.19}]
        set gx2 [expr {$gx1 + $li}]
        rect ndiff [expr {$xl - 0.15}] $ya $gx1 $yb
        rect nmos $gx1 $ya $gx2 $yb
        rect ndiff $gx2 $ya [expr {$xr + 0.15}] $yb
        rect poly $gx1 [expr {$ya - 0.18}] $gx2 $ya
        rect poly $gx1 $yb $gx2 $bar_y1
    }

    # VBN and A contacts on the bar's level, clear of the source columns' Metal1
    set contact_y [expr {$yb + 0.33}]
    set bus_y1 [expr {$contact_y - 0.13}]
    set bus_y2 [expr {$contact_y + 0.13}]

    # contacts and Metal1 of each column: sources down to VSS, drains up
    set centres [cuts [expr {$ya + 0.07}] [expr {$yb - 0.07}]]
    set drain_columns {}
    set k 0
    foreach x $columns {
        foreach y $centres {
            cut ndc $x $y
        }
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [expr {[lindex $centres end] + 0.13}]
        } else {
            rect metal1 [expr {$x - 0.08}] [expr {[lindex $centres 0] - 0.13}] [expr {$x + 0.08}] $bus_y2
            lappend drain_columns $x
        }
        incr k
    }

    # gate bar and the VBN contact over the first source column
    set gate_end [expr {[lindex $columns end-1] + 0.19 + $li}]
    rect poly [expr {$x_first - 0.15}] $bar_y1 $gate_end $bar_y2
    rect poly [expr {$x_first - 0.15}] $bar_y1 [expr {$x_first + 0.15}] [expr {$bar_y1 + 0.30}]
    cut pc $x_first $contact_y
    set vbn [list [expr {$x_first - 0.13}] $bus_y1 [expr {$x_first + 0.13}] 3.20]
    rect metal1 {*}$vbn

    # A: a bar over the drain columns to a poly contact past the last
    # column, and a narrow poly down to the driver gate
    set xa [expr {$x_last + 0.20}]
    rect poly [expr {$xa - 0.15}] $bar_y1 [expr {$xa + 0.15}] [expr {$bar_y1 + 0.30}]
    cut pc $xa $contact_y
    rect poly [expr {$xa + 0.02}] [driver_gate_y] [expr {$xa + 0.15}] $bar_y1
    set a_shape [list [expr {[lindex $drain_columns 0] - 0.08}] $bus_y1 [expr {$xa + 0.08}] $bus_y2]
    rect metal1 {*}$a_shape

    # driver fingers clear of the narrow poly and the A contact's Metal1
    set x0 [expr {$xa + 0.24}]
    lassign [multidrain $x0 $wn $ln $drains [expr {$xa + 0.02}]] xe outputs

    set site [dict get [snmdl::template::values] site_width]
    set width [expr {ceil(($xe + 0.18 + 0.20) / $site - 1e-6) * $site}]
    snmdl::draw::row_frame $width

    # ports in the order of the schematic
    set index 1
    snmdl::draw::pin A $index {*}$a_shape input signal
    snmdl::draw::pin VBN [incr index] {*}$vbn input signal
    snmdl::draw::drain_and_rail_pins [incr index] $outputs $width
    return $width
}

# Ports, functions and the weakest pull-down path, and the sizes of the
# netlist template
proc snmdl::nn::buf_views {params} {
    return [dict create \
        {*}[snmdl::library::inverter nin VBN [dict get $params drains]] \
        injector_w [dict get $params injector_w] \
        injector_l [dict get $params injector_l] \
        driver_w [dict get $params driver_w] \
        driver_l [dict get $params driver_l]]
}
