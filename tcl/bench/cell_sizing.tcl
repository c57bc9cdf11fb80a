# Sizing sweeps of the other MDL cells on extracted variants (make sizing_cells)

set here [file dirname [file normalize [info script]]]
source [file join $here sizing.tcl]

namespace eval snmdl::cell_sizing {
    # The swept option of each cell and its widths in um. The injector and
    # bias are the library's, so only the driver moves. A sweep may name
    # its corners and the corner of its mismatch guard; the defaults are
    # the sizing corners and sf_hot. A P-type output is held up by a PMOS
    # driver, which is weakest at fs_hot. driven_by names the library cell
    # whose PMOS open drain drives the swept cell's NMOS-injected input:
    # that input then sits at the driver's V_H rather than at VDD, and the
    # rail gap that sizes the cell is the worse of the two.
    variable sweeps {
        pn_inv1  {option driver_w widths {0.5 0.55 0.6 0.65 0.7 0.8}}
        nn_buf   {option driver_w widths {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0}
                  corners {tt ss sf_hot fs_hot} driven_by np_oai22}
        pn_aoi22 {option stack_w widths {1.1 1.2 1.3 1.35 1.4 1.5 1.6 1.8}}
        np_oai22 {option stack_w widths {2.2 2.4 2.5 2.6 2.7 2.8 3.0 3.3 3.6}
                  corners {tt ss sf_hot fs_hot} guard fs_hot}
    }
}

proc snmdl::cell_sizing::sweep {cell} {
    variable sweeps
    if {![dict exists $sweeps $cell]} {
        error "no sizing sweep for '$cell', expected one of: [dict keys $sweeps]"
    }
    set sweep [dict merge [dict create corners $snmdl::sizing::corners guard sf_hot] \
        [dict get $sweeps $cell]]
    foreach corner [dict get $sweep corners] {
        snmdl::spice::corner $corner
    }
    if {[dict get $sweep guard] ni [dict get $sweep corners]} {
        error "the guard corner [dict get $sweep guard] of $cell is not one of its corners"
    }
    if {[dict exists $sweep driven_by]} {
        set driver [dict get $sweep driven_by]
        if {[lindex [dict get $snmdl::library::receivers pout] 0] ne $cell} {
            error "$cell is driven by $driver in its sweep, but it is not the receiver of PMOS open drains"
        }
        if {[snmdl::library::ports [snmdl::library::views $driver] pout] eq ""} {
            error "$cell is driven by $driver in its sweep, which has no PMOS open drain"
        }
    }
    return $sweep
}

# The kind of a cell's open drains (nout or pout)
proc snmdl::cell_sizing::kind {cell} {
    set views [snmdl::library::views $cell]
    return [dict get $views ports [lindex [snmdl::library::ports $views {nout pout}] 0]]
}

# The level that a cell's outputs are judged by: V_L (vl_mv) for NMOS
# open drains, V_H (vh_mv) for PMOS ones
proc snmdl::cell_sizing::level {cell} {
    return [dict get {nout vl_mv pout vh_mv} [kind $cell]]
}

proc snmdl::cell_sizing::name {cell width} {
    return ${cell}_w[string map {. p} [format %g $width]]
}

# The receiver of a cell's open drains, the unit load of its mdl_dc row
proc snmdl::cell_sizing::receiver {cell} {
    return [lindex [dict get $snmdl::library::receivers [kind $cell]] 0]
}

# The library cells that a variant's runs need beside it: the receiver
# of its open drains, the receiver's own unit load where the receiver has
# open drains too, and inj_bias. A cell that is its own receiver is loaded
# by the variant itself, so the library copy is left out, where it would
# overwrite the variant under the same name.
proc snmdl::cell_sizing::support {cell} {
    set receiver [receiver $cell]
    set cells [list $receiver inj_bias]
    if {[snmdl::library::ports [snmdl::library::views $receiver] {nout pout}] ne ""} {
        lappend cells [receiver $receiver]
    }
    set sweep [sweep $cell]
    if {[dict exists $sweep driven_by]} {
        lappend cells [dict get $sweep driven_by]
    }
    set cells [lsort -unique $cells]
    return [lsearch -all -inline -exact -not $cells $cell]
}

# The generator lines of one width: the variant under the library cell's
# name, and the library's support cells beside it
proc snmdl::cell_sizing::cells {cell width out} {
    set sweep [sweep $cell]
    set lines [list [list snmdl::cell [snmdl::library::family $cell] \
        {*}[snmdl::library::entry $cell options] \
        -[dict get $sweep option] $width -name $cell -out $out]]
    foreach other [support $cell] {
        lappend lines [list snmdl::cell [snmdl::library::family $other] \
            {*}[snmdl::library::entry $other options] -name $other -out $out]
    }
    return $lines
}

# One Magic run builds every width under folder/NAME
proc snmdl::cell_sizing::build {cell folder} {
    set lines {}
    foreach width [dict get [sweep $cell] widths] {
        lappend lines {*}[cells $cell $width [file join $folder [name $cell $width]]]
    }
    snmdl::sizing::magic $folder $lines
}

# signoff extract of one width, which also runs the LVS match
proc snmdl::cell_sizing::extract {cell width folder} {
    return [snmdl::sizing::extract_cells $folder [name $cell $width] [concat $cell [support $cell]]]
}

# mdl_dc of one width at the sweep's corners, and where the sweep names a
# driver, the level with the input at that driver's V_H
proc snmdl::cell_sizing::measure {cell netlists folder} {
    set result [dict create]
    foreach corner [dict get [sweep $cell] corners] {
        dict set result $corner [figures $cell $netlists [file join $folder $corner] $corner]
    }
    return $result
}

# The figures of one width at one corner, with a mismatch seed if one is
# given. rail_gap_pct is the gap that sizes the cell: mdl_dc's (row_gap_pct)
# or, where the sweep names a driver, the worse of that and the gap with
# the input at the driver's V_H (driven_gap_pct, driven_vl_mv).
proc snmdl::cell_sizing::figures {cell netlists folder corner {seed ""}} {
    set sweep [sweep $cell]
    set dc [dict get [snmdl::mdl_dc::run [file join $folder mdl_dc] $corner $netlists $seed \
        [snmdl::mdl_dc::rows $cell]] $cell]
    dict set dc row_gap_pct [dict get $dc rail_gap_pct]
    if {[dict exists $sweep driven_by]} {
        set levels [receiver_run [dict get $sweep driven_by] $netlists [file join $folder driven] $corner $seed]
        set dc [driven $dc $levels [dict get [snmdl::spice::corner $corner] vdd]]
    }
    return $dc
}

# mdl_dc's figures with those of the driven run: the receiver's V_L and
# the driver's V_H in mV, and the worse rail gap as the one that sizes
proc snmdl::cell_sizing::driven {dc levels vdd} {
    foreach {figures key} [list $levels received $levels high $dc rail_gap_pct] {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "no figure $key for the driven rail gap"
        }
    }
    set gap [expr {[dict get $levels received] / $vdd / 10.0}]
    dict set dc row_gap_pct [dict get $dc rail_gap_pct]
    dict set dc driven_vl_mv [dict get $levels received]
    dict set dc driven_vh_mv [dict get $levels high]
    dict set dc driven_gap_pct $gap
    dict set dc rail_gap_pct [expr {max($gap, [dict get $dc row_gap_pct])}]
    return $dc
}

proc snmdl::cell_sizing::mismatch {cell netlists folder corner count} {
    set gaps {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set dc [figures $cell $netlists [file join $folder mismatch_$corner] $corner $seed]
        lappend gaps [dict get $dc rail_gap_pct]
    }
    return $gaps
}

# The receiver's level on a P-type output. mdl_dc holds every input of a
# row at VDD, but the NMOS-injected input of a receiver sits at the V_H of
# the PMOS drain that drives it, so its driver has less gate drive than
# its own sizing assumed. The deck drives each output of the cell (its
# weakest pull-up path on) into one receiver whose drains land on their
# own unit loads, and puts a second receiver with its input at VDD beside
# it. Returns the deck, the names of the figures it prints and the nets
# of each role (high, received, reference).
proc snmdl::cell_sizing::receiver_deck {cell} {
    set row [dict get [snmdl::mdl_dc::rows $cell] $cell]
    if {[dict values [dict get $row outputs]] ne [lrepeat [dict size [dict get $row outputs]] p]} {
        error "$cell has no PMOS open drains to drive a receiver with"
    }
    lassign [dict get $snmdl::library::receivers pout] receiver input
    set receiver_views [snmdl::library::views $receiver]
    set receiver_ports [dict keys [dict get $receiver_views ports]]
    set drains [snmdl::library::ports $receiver_views {nout pout}]
    if {$drains eq ""} {
        error "the receiver $receiver has no open drains whose level could be read"
    }
    lassign [dict get $snmdl::library::receivers [dict get $receiver_views ports [lindex $drains 0]]] unit unit_input
    set unit_ports [dict keys [dict get [snmdl::library::views $unit] ports]]
    set bias {VBP vbp VBN vbn VDD vdd VSS 0}

    set lines [list "* $cell driving $receiver $input at its V_H, written by tcl/bench/cell_sizing.tcl" \
        "vdd vdd 0 {vdd}" "xbias vbp vbn vdd 0 inj_bias"]
    set nets $bias
    dict for {port level} [dict get $row inputs] {
        set net in_[string tolower $port]
        lappend lines "v$net $net 0 [expr {$level ? "{vdd}" : 0}]"
        dict set nets $port $net
    }
    set levels {}
    foreach port [dict keys [dict get $row outputs]] {
        dict set nets $port out_[string tolower $port]
        lappend levels out_[string tolower $port]
    }
    lappend lines [snmdl::mdl_dc::instance cell $cell [dict get $row ports] $nets cell]

    # one receiver on each output, and one with its input at VDD
    set received {}
    set reference {}
    set pairs {}
    foreach net $levels {
        lappend pairs r_$net $net
    }
    foreach {name in} [concat $pairs reference vdd] {
        set nets [dict merge $bias [dict create $input $in]]
        foreach drain $drains {
            set drain_net ${name}_[string tolower $drain]
            dict set nets $drain $drain_net
            lappend lines [snmdl::mdl_dc::instance ${drain_net}_load $unit $unit_ports \
                [dict merge $bias [dict create $unit_input $drain_net]] ${drain_net}_load]
            if {$name eq "reference"} {
                lappend reference $drain_net
            } else {
                lappend received $drain_net
            }
        }
        lappend lines [snmdl::mdl_dc::instance $name $receiver $receiver_ports $nets $name]
    }

    lappend lines ".control" "set num_threads=1" "op"
    set names {}
    foreach net [concat $levels $received $reference] {
        lappend lines "let ${net}_mv = v($net) * 1000" "echo \"${net}_mv = \$&${net}_mv\""
        lappend names ${net}_mv
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $names [dict create high $levels received $received reference $reference]]
}

# The worst of the levels named in roles, in mV: the lowest V_H of the
# cell, the highest V_L of the receivers on it and of the reference
proc snmdl::cell_sizing::receiver_levels {figures roles} {
    set result [dict create]
    foreach {role pick} {high min received max reference max} {
        set values [lmap net [dict get $roles $role] {
            if {![dict exists $figures ${net}_mv]} {
                error "no level of $net"
            }
            dict get $figures ${net}_mv
        }]
        if {$values eq ""} {
            error "no $role levels"
        }
        dict set result $role [tcl::mathfunc::$pick {*}$values]
    }
    return $result
}

# The receiver's levels at one corner on the given netlists
proc snmdl::cell_sizing::receiver_run {cell netlists folder corner {seed ""}} {
    lassign [receiver_deck $cell] deck names roles
    set out [snmdl::spice::run $folder [snmdl::spice::with_models $deck $corner $netlists $seed]]
    return [receiver_levels [snmdl::spice::figures $out $names] $roles]
}

# The page's section on the receiver of a P-type output, at the chosen
# width and every corner of the sweep
proc snmdl::cell_sizing::receiver_section {cell netlists folder corners} {
    lassign [dict get $snmdl::library::receivers pout] receiver input
    set text "\n## The receiver at V_H\n\n"
    append text "mdl_dc sizes $receiver with $input at VDD. Driven by $cell, $input sits at the V_H above, so the driver of $receiver has less gate drive. "
    append text "Here each output of the chosen width drives $input of one $receiver (weakest pull-up path on), whose drains land on their unit loads, beside a second $receiver with $input at VDD. "
    append text "The rail gap of $receiver is its worst V_L in % of VDD, against the 10% of its own row. The figures are reported and gate nothing.\n\n"
    append text "| corner | V_H of $cell (mV) | V_L of $receiver (mV) | rail gap (%) | V_L with $input at VDD (mV) | rail gap (%) |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set vdd [dict get [snmdl::spice::corner $corner] vdd]
        set levels [receiver_run $cell $netlists [file join $folder receiver_$corner] $corner]
        dict with levels {
            append text [format "| %s | %.1f | %.1f | %.2f | %.1f | %.2f |\n" $corner $high $received \
                [expr {$received / $vdd / 10.0}] $reference [expr {$reference / $vdd / 10.0}]]
        }
    }
    return $text
}

# The area of one width in um2, from the LEF that the build wrote
proc snmdl::cell_sizing::area {cell width folder} {
    lassign [snmdl::chain::size [file join $folder [name $cell $width] lef $cell.lef] $cell] x y
    return [expr {$x * $y}]
}

proc snmdl::cell_sizing::row {cell width result area} {
    set corners [dict get [sweep $cell] corners]
    set level [level $cell]
    set cells [list [format %.2f $width]]
    foreach corner $corners {
        lappend cells [format %.1f [dict get $result $corner $level]]
    }
    if {[dict exists [sweep $cell] driven_by]} {
        foreach corner $corners {
            lappend cells [format %.1f [dict get $result $corner driven_vl_mv]]
        }
    }
    lappend cells [format %.2f [snmdl::sizing::worst_gap $result $corners]]
    lappend cells [format %.0f [tcl::mathfunc::min {*}[lmap corner $corners {
        dict get $result $corner margin_mv}]]]
    lappend cells [format %.1f [dict get $result tt ion_ua]]
    lappend cells [format %.2f $area]
    return "| [join $cells { | }] |"
}

# The sweep of one cell: every width at the sweep's corners, the guard
# from the mismatch spread of the first pick at the guard corner, and the
# pick within it
proc snmdl::cell_sizing::main {cell folder page} {
    set sweep [sweep $cell]
    set option [dict get $sweep option]
    set corners [dict get $sweep corners]
    set guard [dict get $sweep guard]
    set level [level $cell]
    set samples $snmdl::sizing::samples
    set sigmas $snmdl::sizing::guard_sigmas
    set limit $snmdl::sizing::rail_gap_max
    set record [snmdl::sizing::commit $page]
    set library [snmdl::sizing::drawn_size $cell $option]
    build $cell $folder

    set results {}
    set netlists [dict create]
    set areas [dict create]
    set lines {}
    set count [llength [dict get $sweep widths]]
    set done 0
    foreach width [dict get $sweep widths] {
        set run [file join $folder [name $cell $width]]
        dict set netlists $width [extract $cell $width $folder]
        dict set areas $width [area $cell $width $folder]
        set result [measure $cell [dict get $netlists $width] $run]
        lappend results [dict create width $width] $result
        lappend lines [row $cell $width $result [dict get $areas $width]]
        puts "sizing: $cell [incr done] of $count, $option $width"
        flush stdout
    }

    set first [dict get [snmdl::sizing::pick $results $limit width $corners] width]
    set run [file join $folder [name $cell $first]]
    lassign [snmdl::sizing::stats [mismatch $cell [dict get $netlists $first] $run $guard $samples]] mean sigma
    set nominal [dict get $results [dict create width $first] $guard rail_gap_pct]
    set bound [snmdl::sizing::guarded_bound $limit $nominal $mean $sigma $sigmas]
    set chosen [dict get [snmdl::sizing::pick $results $bound width $corners] width]
    set chosen_result [dict get $results [dict create width $chosen]]
    set run [file join $folder [name $cell $chosen]]
    set spreads {}
    foreach corner [expr {$guard eq "tt" ? {tt} : [list tt $guard]}] {
        set gaps [mismatch $cell [dict get $netlists $chosen] $run $corner $samples]
        lappend spreads [snmdl::sizing::spread $corner $gaps $sigmas]
    }

    if {$level eq "vl_mv"} {
        set symbol V_L
        set path "the weakest pull-down path"
    } else {
        set symbol V_H
        set path "the weakest pull-up path"
    }
    set text "# $cell sizing sweep\n\n"
    append text "Written by tcl/bench/cell_sizing.tcl (`make sizing_cells`) at commit $record. "
    append text "Every variant is $cell with -$option set and the library's injector, built beside the library's "
    append text "[snmdl::chain::sentence [support $cell]] and extracted by `signoff extract signoff/study.toml`. "
    if {[receiver $cell] eq $cell} {
        append text "$cell is its own unit load, so the loads on its outputs and the load stage that gives V_M are copies of the same variant. "
    } else {
        append text "The library's [receiver $cell] is the unit load and the load stage that gives V_M. "
    }
    append text "$symbol, the margin and I_on come from the mdl_dc bench with $path on"
    if {$level eq "vh_mv"} {
        append text ", and the rail gap is VDD - V_H"
    }
    append text ". sf_hot is sf at 1.08 V and 125 C with the low-resistance rppd corner"
    if {"fs_hot" in $corners} {
        append text ", and fs_hot is fs (slow PMOS) under the same conditions"
    }
    append text ". The area is that of the variant's LEF."
    if {[dict exists $sweep driven_by]} {
        set driver [dict get $sweep driven_by]
        lassign [dict get $snmdl::library::receivers pout] - input
        append text " In use $input of $cell is driven by a PMOS open drain, which holds it at its V_H rather than at VDD, so each width is also run with $input driven by the library's $driver (its weakest pull-up path on, $cell's drains on their unit loads), and the rail gap that sizes the cell, in the worst rail gap column, the mismatch samples and the pick, is the worse of the two."
    }
    append text "\n\n"
    set header "| $option (um) |"
    set rule "|---|"
    foreach corner $corners {
        append header " $symbol $corner (mV) |"
        append rule "---|"
    }
    if {[dict exists $sweep driven_by]} {
        set driver [dict get $sweep driven_by]
        foreach corner $corners {
            append header " $symbol from $driver $corner (mV) |"
            append rule "---|"
        }
    }
    append text "$header worst rail gap (%) | worst margin (mV) | I_on tt (uA) | area (um2) |\n"
    append text "$rule---|---|---|---|\n"
    append text [join $lines \n]\n\n
    append text "## Mismatch\n\n"
    append text [format "The first pick without a guard was %s %.2f um, with a nominal rail gap of %.2f%% at %s. Over %d mismatch samples at %s its rail gap had a mean of %.2f%% and a standard deviation of %.3f%%, so the mean plus %d standard deviations lies %.1f%% above the nominal figure. " \
        $option $first $nominal $guard $samples $guard $mean $sigma $sigmas \
        [expr {100.0 * (($mean + $sigmas * $sigma) / $nominal - 1.0)}]]
    append text [format "The nominal rail gap must therefore stay within %.2f%% at every sizing corner. The rail gap of the chosen width over the same number of samples:\n\n" $bound]
    append text "| corner | samples | mean (%) | standard deviation (%) | highest (%) | mean + $sigmas sigma (%) |\n"
    append text "|---|---|---|---|---|---|\n"
    append text [join $spreads \n]\n\n
    append text "## Chosen\n\n"
    append text [format "The narrowest width within the guarded bound is %s %.2f um (%.2f um2), and the library cell is drawn with %.2f um. Its figures:\n\n" \
        $option $chosen [dict get $areas $chosen] $library]
    if {[dict exists $sweep driven_by]} {
        append text "| corner | $symbol (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) | V_H of [dict get $sweep driven_by] (mV) | $symbol from it (mV) | rail gap (%) |\n"
        append text "|---|---|---|---|---|---|---|---|---|\n"
    } else {
        append text "| corner | $symbol (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) |\n"
        append text "|---|---|---|---|---|---|\n"
    }
    foreach corner $corners {
        set figures [dict get $chosen_result $corner]
        append text [format "| %s | %.1f | %.2f | %.1f | %.1f | %.1f |" $corner \
            [dict get $figures $level] [dict get $figures row_gap_pct] [dict get $figures vm_mv] \
            [dict get $figures margin_mv] [dict get $figures ion_ua]]
        if {[dict exists $figures driven_vl_mv]} {
            append text [format " %.1f | %.1f | %.2f |" [dict get $figures driven_vh_mv] \
                [dict get $figures driven_vl_mv] [dict get $figures driven_gap_pct]]
        }
        append text \n
    }
    if {$level eq "vh_mv"} {
        append text [receiver_section $cell [dict get $netlists $chosen] $run $corners]
    }
    # the page is written either way, but a library cell that is not drawn
    # at the chosen width fails the sweep
    snmdl::spice::write $page $text
    snmdl::sizing::drawn $cell $option $chosen
    return $chosen
}

# tclsh tcl/bench/cell_sizing.tcl CELL FOLDER PAGE runs one cell's sweep,
# and tclsh tcl/bench/cell_sizing.tcl cells lists the cells that have one
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "cells"} {
        puts [join [dict keys $snmdl::cell_sizing::sweeps]]
        exit 0
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/bench/cell_sizing.tcl CELL FOLDER PAGE, or cells"
        exit 2
    }
    if {[catch {snmdl::cell_sizing::main {*}$argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
    puts "sizing: chose $message"
}
