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
    return $name[size_tags $params $defaults]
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
# PMOS row from y = 2.10 um, and pSD.i keeps the gate 0.30 um inside the
# pSD strip that ends at 3.60 um, so a finger is at most 1.20 um wide.
proc snmdl::pn::injector_fingers {width} {
    return [fingers pn_inv $width 1.20]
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
    snmdl::draw::drain_and_rail_pins [incr index] $outputs $width
    return $width
}

# Ports, functions and the weakest pull-down path, and the sizes of the
# netlist template
proc snmdl::pn::inv_views {params} {
    return [dict create \
        {*}[snmdl::library::inverter pin VBP [dict get $params drains]] \
        injector_w [dict get $params injector_w] \
        injector_l [dict get $params injector_l] \
        driver_w [driver_w $params] \
        driver_l [dict get $params driver_l]]
}

# ---------------------------------------------------------------- pn_aoi22

# Channel sizes in um. stack_w is the width of each stacked device, from
# the sizing sweep (doc/sizing_pn_aoi22.md).
proc snmdl::pn::aoi_defaults {} {
    return {stack_w 1.2 driver_l 0.13 injector_w 1.0 injector_l 0.25 name ""}
}

proc snmdl::pn::aoi_name {params {style ""}} {
    set style [aoi_style $style]
    if {[dict get $params name] ne ""} {
        return [dict get $params name]
    }
    set defaults [[dict get $style defaults]]
    set name [dict get $style cell]
    if {[dict get $params stack_w] != [dict get $defaults stack_w]} {
        append name _w[tag [dict get $params stack_w]]
    }
    return $name[size_tags $params $defaults]
}

proc snmdl::pn::aoi_check {params {style ""}} {
    set style [aoi_style $style]
    set family [dict get $style family]
    foreach {key lo hi} [list stack_w 0.3 [dict get $style stack_max] driver_l 0.13 0.3 \
            injector_w 0.3 4 injector_l 0.13 1.0] {
        set value [number $family $params $key $lo $hi]
        if {![on_grid $value]} {
            error "$family: -$key $value is off the 5 nm grid"
        }
    }
    aoi_plan $params $style
}

# What differs between the PN WIRE-AND and its NP dual, which is drawn by
# the same floor plan mirrored: the family, the cell name without tags
# and the procedure of the defaults, the widest stack, the procedure
# that folds an injector, the widest finger of a stacked device in grid
# units, the bias port and whether the plan is mirrored. An NMOS stack
# finger stays within 0.96 um (pSD.j).
# A style that a caller gave is passed on, an empty one is pn_aoi's.
proc snmdl::pn::aoi_style {{given ""}} {
    if {$given ne ""} {
        return $given
    }
    return {family pn_aoi cell pn_aoi22 defaults ::snmdl::pn::aoi_defaults
        stack_max 4 injector ::snmdl::pn::aoi_injector_fingers
        stack_finger_max 192 bias VBP mirrored 0}
}

# Injector fingers of pn_aoi22, as injector_fingers but at most 1.05 um
# wide: the VBP bar runs above the PMOS row, and the PMOS row must start
# high enough to leave room for the NMOS gate bars below it.
proc snmdl::pn::aoi_injector_fingers {width {family pn_aoi}} {
    return [fingers $family $width 1.05]
}

# Widths (grid units) of the fingers of one stacked device: as few as
# fit under most, differing by at most one grid step
proc snmdl::pn::aoi_stack_fingers {width most {family pn_aoi}} {
    set units [grid $width]
    set count [expr {($units + $most - 1) / $most}]
    set each [expr {$units / $count}]
    if {$each < 30} {
        error "$family: a stack of $width um does not split into fingers of 0.15 to [expr {$most / 200.0}] um"
    }
    set wide [expr {$units % $count}]
    set widths {}
    for {set k 0} {$k < $count} {incr k} {
        lappend widths [expr {$each + ($k < $wide)}]
    }
    return $widths
}

# Heights of the rows and bands, and the NMOS finger widths. Every height
# follows from the PMOS row, which ends at y_top, as high as the VBP bar
# above it allows. Below it come the bar that joins the fingers next to VSS
# (y_bar, level 2), the gate contacts of the NMOS inputs (y_pad, level 1)
# and the Metal1 that ties the Y columns (y_join), with the input Metal1
# (y_input) between the two levels.
proc snmdl::pn::aoi_levels {params {style ""}} {
    set style [aoi_style $style]
    set family [dict get $style family]
    lassign [[dict get $style injector] [dict get $params injector_w] $family] count units
    set y_top 3.30
    set y_pmos [expr {$y_top - $units / 200.0}]

    # level 2 must stay 0.18 below the PMOS gate ends, level 1 0.18 below
    # level 2, and the contacts 0.14 clear of the NMOS Activ
    set pad_max [expr {$y_pmos - 0.90}]
    set most [expr {min([dict get $style stack_finger_max], round(($pad_max - 0.14 - 0.48) * 200.0 - 0.5))}]
    if {$most < 30} {
        error "$family: no room for the stacks beside injector fingers of [expr {$units / 200.0}] um"
    }
    set widths [aoi_stack_fingers [dict get $params stack_w] $most $family]
    set y_nmos 0.48
    set top [expr {$y_nmos + [tcl::mathfunc::max {*}$widths] / 200.0}]

    # a Y join above interior VSS columns leaves each of them one contact
    set y_pad [expr {$top + 0.14}]
    if {[llength $widths] > 1} {
        set y_pad [expr {max($y_pad, 0.89 + 0.44)}]
    }
    if {$y_pad > $pad_max + 1e-6} {
        error "$family: no room for the gate contacts of the stacks beside injector fingers of [expr {$units / 200.0}] um"
    }
    return [dict create \
        injector_count $count injector_units $units \
        y_pmos [snap $y_pmos] y_top $y_top \
        widths $widths y_nmos $y_nmos top [snap $top] \
        y_pad [snap $y_pad] y_bar [snap [expr {$y_pad + 0.41}]] \
        y_join [snap [expr {$y_pad - 0.44}]] \
        y_input [snap [expr {$y_pad + 0.34}]]]
}

# NMOS tokens of one stack from its VSS end: contacted columns {col NET},
# gates {gate NET K} of finger K, and the uncontacted middle node {gap}
proc snmdl::pn::aoi_stack_tokens {y_side v_side fingers} {
    set tokens [list {col VSS}]
    for {set k 0} {$k < $fingers} {incr k} {
        if {$k % 2 == 0} {
            lappend tokens [list gate $v_side $k] gap [list gate $y_side $k] {col Y}
        } else {
            lappend tokens [list gate $y_side $k] gap [list gate $v_side $k] {col VSS}
        }
    }
    return $tokens
}

# Place tokens from x (the first column's centre). joint is the distance
# from the last column of stack 1 to the first of stack 2, 0 when they
# share it. Returns a list of {col NET X}, {gate NET K X1 X2}, {break}.
proc snmdl::pn::aoi_place_nmos {fingers length x joint} {
    set first [aoi_stack_tokens A B $fingers]
    set second [lreverse [aoi_stack_tokens C D $fingers]]
    set placed {}
    set previous ""
    foreach token [concat $first [list [list joint]] $second] {
        switch -- [lindex $token 0] {
            col {
                if {$previous eq "gate"} {
                    set x [expr {$x + 0.19}]
                }
                lappend placed [list col [lindex $token 1] [snap $x]]
                set previous col
            }
            gate {
                if {$previous eq "col"} {
                    set x [expr {$x + 0.19}]
                } elseif {$previous eq "gap"} {
                    set x [expr {$x + 0.18}]
                }
                set x2 [expr {$x + $length}]
                lappend placed [list gate [lindex $token 1] [lindex $token 2] [snap $x] [snap $x2]]
                set x $x2
                set previous gate
            }
            gap {
                set previous gap
            }
            joint {
                if {$joint == 0} {
                    set placed [lrange $placed 0 end-1]
                } else {
                    lappend placed {break}
                    set x [expr {$x + $joint}]
                }
                set previous joint
            }
        }
    }
    return $placed
}

# PMOS columns of one island holding two injectors: {NET X} with NET VDD
# for sources. Odd finger counts start and end on a drain, even ones on
# a source.
proc snmdl::pn::aoi_place_pmos {left right fingers x pitch} {
    set columns {}
    for {set k 0} {$k <= 2 * $fingers} {incr k} {
        if {$k <= $fingers} {
            set net [expr {$k % 2 == $fingers % 2 ? "VDD" : $left}]
        } else {
            set net [expr {($k - $fingers) % 2 ? $right : "VDD"}]
        }
        lappend columns [list $net [snap [expr {$x + $k * $pitch}]]]
    }
    return $columns
}

# x of every column of a net among placed NMOS tokens or PMOS columns
proc snmdl::pn::aoi_nmos_x {placed net} {
    set xs {}
    foreach item $placed {
        if {[lindex $item 0] eq "col" && [lindex $item 1] eq $net} {
            lappend xs [lindex $item 2]
        }
    }
    return $xs
}

proc snmdl::pn::aoi_pmos_x {columns net} {
    set xs {}
    foreach column $columns {
        if {[lindex $column 0] eq $net} {
            lappend xs [lindex $column 1]
        }
    }
    return $xs
}

# The whole floor plan: levels, NMOS tokens, PMOS columns and the points
# where each input rises from its NMOS gate contact to its injector.
# Stack 2 and injector island 2 move right until the Metal1 of the inputs
# on the left (B, A) and on the right (C, D) keep apart.
proc snmdl::pn::aoi_plan {params {style ""}} {
    set style [aoi_style $style]
    set levels [aoi_levels $params $style]
    set fingers [llength [dict get $levels widths]]
    set ln [dict get $params driver_l]
    set lp [dict get $params injector_l]
    set count [dict get $levels injector_count]
    set pitch [expr {$lp + 0.38}]

    set x_nmos 0.35
    set x_pmos 0.74
    set joint [expr {$fingers % 2 ? 0.51 : 0}]
    set shift 0.0
    for {set round 0} {$round < 8} {incr round} {
        set placed [aoi_place_nmos $fingers $ln $x_nmos $joint]
        set island1 [aoi_place_pmos B A $count $x_pmos $pitch]
        set x2 [expr {[lindex $island1 end 1] + 0.51 + $shift}]
        set island2 [aoi_place_pmos C D $count $x2 $pitch]
        set columns [concat $island1 $island2]

        set ys [aoi_nmos_x $placed Y]
        set half [expr {[llength $ys] / 2}]
        set a_ys [lrange $ys 0 [expr {$half - 1}]]
        set c_ys [lrange $ys $half end]
        set pa [aoi_pmos_x $columns A]
        set pc [aoi_pmos_x $columns C]
        set vss [aoi_nmos_x $placed VSS]
        set x_end [lindex $vss end]

        set left_end [tcl::mathfunc::max {*}$a_ys [lindex $pa end]]
        set moved 0
        set need [expr {$left_end + 0.44 - [lindex $c_ys 0]}]
        set need_d [expr {[tcl::mathfunc::max [lindex $pc end] [lindex $c_ys end]] + 0.44 - $x_end}]
        set need [expr {max($need, $need_d)}]
        if {$need > 1e-6} {
            # a shared VSS column splits into two, at least 0.51 apart
            if {$joint == 0} {
                set joint [snap_up [expr {max(0.51, $need)}]]
            } else {
                set joint [snap_up [expr {$joint + $need}]]
            }
            set moved 1
        }
        set need [expr {$left_end + 0.44 - [lindex $pc 0]}]
        if {$need > 1e-6} {
            set shift [snap_up [expr {$shift + $need}]]
            set moved 1
        }
        if {!$moved} {
            break
        }
    }
    if {$moved} {
        error "[dict get $style family]: no floor plan found for these sizes"
    }
    return [dict merge $levels [dict create placed $placed columns $columns \
        a_ys $a_ys c_ys $c_ys pitch $pitch]]
}

# Draw into the current (empty) edit cell. Returns the cell width.
#
# A stack of two horizontal gates needs about 1.12 um of NMOS height
# (more at longer gates) where the row has 1.08 um, and a vertical gate
# can be at most 0.96 um wide (pSD.j), so each stacked device is folded
# into parallel fingers with vertical gates. One Activ row runs
# VSS B n A Y A n B VSS ... for stack 1 and mirrored for stack 2, with
# the middle node n uncontacted between the two gates of each finger
# pair, so every pair has its own middle node. The fingers next to Y
# (A, C) pair up around each Y column under a poly pad with their contact
# (level 1). The fingers next to VSS (B, D) run up past level 1 to a bar
# that joins them (level 2) and take their contact at the outer VSS
# column. The Y columns are tied by Metal1 below level 1, where interior
# VSS columns keep their contacts low. The injectors sit in the PMOS row
# in the order B A | C D under a VBP bar along its top, and each input
# rises on Metal1 from its gate contact to its injector drains. np_oai22
# is this plan mirrored (snmdl::np), where each NMOS named here is a PMOS,
# VSS is VDD, VBP is VBN, and "above" reads "below".
proc snmdl::pn::aoi_draw {params {style ""}} {
    set style [aoi_style $style]
    return [snmdl::draw::mirror [dict get $style mirrored] {aoi_draw_plan $params $style}]
}

proc snmdl::pn::aoi_draw_plan {params style} {
    set plan [aoi_plan $params $style]
    dict with plan {}
    set ln [dict get $params driver_l]
    set lp [dict get $params injector_l]
    set fingers [llength $widths]
    set bar_top [expr {$y_bar + 0.13}]
    set pad_top [expr {$y_pad + 0.23}]

    # NMOS unit height of the gate or column at index i of placed
    set height [dict create]
    set index 0
    foreach item $placed {
        if {[lindex $item 0] eq "gate"} {
            dict set height $index [expr {$y_nmos + [lindex $widths [lindex $item 2]] / 200.0}]
        }
        incr index
    }

    # NMOS fingers and their poly
    set ys [aoi_nmos_x $placed Y]
    set bars [dict create]
    set index 0
    foreach item $placed {
        if {[lindex $item 0] eq "gate"} {
            lassign $item - net k x1 x2
            set top [dict get $height $index]
            rect nmos $x1 $y_nmos $x2 $top
            if {$net in {B D} && $fingers > 1} {
                set poly_top $bar_top
                dict lappend bars $net $x1 $x2
            } else {
                set poly_top $pad_top
            }
            rect poly $x1 [expr {$y_nmos - 0.18}] $x2 $y_nmos
            rect poly $x1 $top $x2 $poly_top

            # middle node up to the partner gate
            set next [lindex $placed [expr {$index + 1}]]
            if {$k == [lindex $next 2] && [lindex $next 0] eq "gate"} {
                rect ndiff $x2 $y_nmos [lindex $next 3] $top
            }
        }
        incr index
    }
    dict for {net xs} $bars {
        rect poly [tcl::mathfunc::min {*}$xs] $y_bar [tcl::mathfunc::max {*}$xs] $bar_top
    }

    # NMOS columns: diffusion, contacts, Metal1 and the gate pads above
    set last [expr {[llength $placed] - 1}]
    set index 0
    foreach item $placed {
        if {[lindex $item 0] eq "col"} {
            lassign $item - net x
            set before [lindex $placed [expr {$index - 1}]]
            set after [lindex $placed [expr {$index + 1}]]
            set has_left [expr {$index > 0 && [lindex $before 0] eq "gate"}]
            set has_right [expr {$index < $last && [lindex $after 0] eq "gate"}]
            set xl [expr {$has_left ? [lindex $before 4] : $x - 0.15}]
            set xr [expr {$has_right ? [lindex $after 3] : $x + 0.15}]
            set hl [expr {$has_left ? [dict get $height [expr {$index - 1}]] : 0}]
            set hr [expr {$has_right ? [dict get $height [expr {$index + 1}]] : 0}]
            set low [expr {min($has_left ? $hl : $hr, $has_right ? $hr : $hl)}]
            rect ndiff $xl $y_nmos $xr $low
            # a taller neighbour steps up 0.07 clear of the shorter gate
            if {$has_left && $hl > $low + 1e-6} {
                rect ndiff $xl $low [expr {$xr - 0.07}] $hl
            } elseif {$has_right && $hr > $low + 1e-6} {
                rect ndiff [expr {$xl + 0.07}] $low $xr $hr
            }

            set hi [expr {$low - 0.07}]
            set inner [expr {$x > [lindex $ys 0] && $x < [lindex $ys end]}]
            if {$net eq "VSS" && $inner} {
                set hi [expr {min($hi, $y_join - 0.18)}]
            }
            set centres [cuts [expr {$y_nmos + 0.07}] $hi]
            foreach y $centres {
                cut ndc $x $y
            }
            set cut_top [expr {[lindex $centres end] + 0.08}]
            if {$net eq "VSS"} {
                rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $cut_top
            } else {
                rect metal1 [expr {$x - 0.13}] [expr {[lindex $centres 0] - 0.08}] \
                    [expr {$x + 0.13}] [expr {max($cut_top, $y_join + 0.26)}]
            }

            # gate pads: A or C over each Y column, B or D over the end columns
            if {$net eq "Y" || $index == 0 || $index == $last} {
                set pl [expr {$has_left ? [lindex $before 3] : $x - 0.15}]
                set pr [expr {$has_right ? [lindex $after 4] : $x + 0.15}]
                rect poly $pl [expr {$y_pad - 0.07}] $pr $pad_top
                cut pc $x [expr {$y_pad + 0.08}]
            }
        }
        incr index
    }
    set y_shape [list [expr {[lindex $ys 0] - 0.13}] $y_join [expr {[lindex $ys end] + 0.13}] [expr {$y_join + 0.26}]]
    rect metal1 {*}$y_shape

    # injectors: islands of columns with a finger between neighbours
    set centres [cuts [expr {$y_pmos + 0.07}] [expr {$y_top - 0.07}]]
    set half [expr {[llength $columns] / 2}]
    set last_gate 0
    foreach island [list [lrange $columns 0 [expr {$half - 1}]] [lrange $columns $half end]] {
        set x_first [lindex $island 0 1]
        set x_last [lindex $island end 1]
        rect pdiff [expr {$x_first - 0.15}] $y_pmos [expr {$x_last + 0.15}] $y_top
        foreach column [lrange $island 0 end-1] {
            set gx1 [expr {[lindex $column 1] + 0.19}]
            set gx2 [expr {$gx1 + $lp}]
            rect pmos $gx1 $y_pmos $gx2 $y_top
            rect poly $gx1 [expr {$y_pmos - 0.18}] $gx2 $y_pmos
            rect poly $gx1 $y_top $gx2 3.56
            set last_gate $gx2
        }
        foreach column $island {
            lassign $column net x
            foreach y $centres {
                cut pdc $x $y
            }
            if {$net eq "VDD"} {
                rect metal1 [expr {$x - 0.08}] [expr {[lindex $centres 0] - 0.13}] [expr {$x + 0.08}] 3.78
            } else {
                rect metal1 [expr {$x - 0.08}] $y_input [expr {$x + 0.08}] [expr {[lindex $centres end] + 0.13}]
            }
        }
    }

    # VBP bar along the top of the PMOS row, its contact at the left edge
    set y_vbp [expr {$y_input + 0.44}]
    rect poly 0.20 3.40 $last_gate 3.56
    rect poly 0.20 $y_vbp 0.50 3.56
    cut pc 0.35 [expr {$y_vbp + 0.15}]
    set vbp_shape [list 0.22 $y_vbp 0.48 3.30]
    rect metal1 {*}$vbp_shape

    set vss [aoi_nmos_x $placed VSS]
    set site [dict get [snmdl::template::values] site_width]
    set right [expr {max([lindex $vss end], [lindex $columns end 1]) + 0.15 + 0.20}]
    set width [expr {ceil($right / $site - 1e-6) * $site}]

    # inputs: level 1 across the pads, a rise to the injector drains
    set rise [dict create \
        B [lindex $vss 0] A [lindex [aoi_pmos_x $columns A] 0] \
        C [lindex [aoi_pmos_x $columns C] end] D [lindex $vss end]]
    set pads [dict create B [lindex $vss 0] A $a_ys C $c_ys D [lindex $vss end]]
    set shapes [dict create]
    foreach net {A B C D} {
        set x [dict get $rise $net]
        set xs [concat [dict get $pads $net] $x]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $y_pad \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y_pad + 0.16}]
        rect metal1 [expr {$x - 0.13}] $y_pad [expr {$x + 0.13}] [expr {$y_input + 0.26}]
        set xs [concat [aoi_pmos_x $columns $net] $x]
        dict set shapes $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $y_input \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y_input + 0.26}]]
    }

    # the input joins are the pins; each grows to 0.84 um where its
    # neighbours leave room, so a via from Metal2 lands on every one
    set nets {B A C D}
    for {set k 0} {$k < 4} {incr k} {
        lassign [dict get $shapes [lindex $nets $k]] x1 y1 x2 y2
        set lo 0.22
        set hi [expr {$width - 0.22}]
        if {$k > 0} {
            set lo [expr {[lindex [dict get $shapes [lindex $nets $k-1]] 2] + 0.18}]
        }
        if {$k < 3} {
            set hi [expr {[lindex [dict get $shapes [lindex $nets $k+1]] 0] - 0.18}]
        }
        set grow [expr {max(0, (0.84 - ($x2 - $x1)) / 2.0)}]
        set x1 [expr {max($lo, $x1 - $grow)}]
        set x2 [snap [expr {min($hi, max($x2 + $grow, $x1 + 0.84))}]]
        set x1 [snap [expr {max($lo, min($x1, $x2 - 0.84))}]]
        dict set shapes [lindex $nets $k] [list $x1 $y1 $x2 $y2]
        rect metal1 $x1 $y1 $x2 $y2
    }

    snmdl::draw::row_frame $width

    # ports in the order of the schematic
    set index 0
    foreach net {A B C D} {
        snmdl::draw::pin $net [incr index] {*}[dict get $shapes $net] input signal
    }
    snmdl::draw::pin [dict get $style bias] [incr index] {*}$vbp_shape input signal
    snmdl::draw::pin Y [incr index] {*}$y_shape output signal
    snmdl::draw::rail_pins [incr index] $width
    return $width
}

# Ports, functions and the weakest pull-down path (one stack on), and the
# sizes of the netlist template
proc snmdl::pn::aoi_views {params} {
    # one series pair a finger, each with its own middle node
    set fingers {}
    set letters abcdefghijklmnopqrstuvwxyz
    set k 0
    foreach units [dict get [aoi_levels $params] widths] {
        lappend fingers [list @K@ $k @L@ [string index $letters $k] @W@ [expr {$units / 200.0}]u]
        incr k
    }
    return [dict create \
        repeats [dict create fingers $fingers] \
        ports {A pin B pin C pin D pin VBP bias Y nout VDD power VSS ground} \
        functions {Y {!(A&B | C&D)}} \
        weakest {A 1 B 1 C 0 D 0} \
        injector_w [dict get $params injector_w] \
        injector_l [dict get $params injector_l] \
        stack_w [dict get $params stack_w] \
        driver_l [dict get $params driver_l]]
}
