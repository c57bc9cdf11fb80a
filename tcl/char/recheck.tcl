# Fresh ngspice runs against the committed Liberty: the MDL cells, where
# signoff's arcs check simulates another circuit, and the static power of
# the cells without arcs, which signoff does not simulate (doc/design.md,
# Characterisation)

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval snmdl::recheck {
    # as signoff's arcs check: 5% or 2 ps, and a factor for energy
    variable share 0.05
    variable floor 2e-12
    variable factor 1.35
    variable energy_floor 0.05e-15

    # a fixture receiver against the capacitance that the load shift takes
    variable receiver_share 0.02
}

# A table figure against a fresh one: 5% or 2 ps, whichever is more
proc snmdl::recheck::timing_ok {table fresh} {
    variable share
    variable floor
    return [expr {abs($table - $fresh) <= max($share * abs($fresh), $floor)}]
}

# Capacitance and energy: within the factor either way, or within the
# floor where both are near zero
proc snmdl::recheck::factor_ok {table fresh floor} {
    variable factor
    if {abs($table - $fresh) <= $floor} {
        return 1
    }
    if {$table * $fresh <= 0} {
        return 0
    }
    set ratio [expr {$table / $fresh}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

# The points of a table that are simulated again: the quickest slew at the
# heaviest load, as signoff takes it, and one between grid points. The
# table is in ns and pF, the points in s and F.
proc snmdl::recheck::points {table} {
    lassign $table slews loads
    set slews [lmap value $slews {expr {$value * 1e-9}}]
    set loads [lmap value $loads {expr {$value * 1e-12}}]
    if {[llength $slews] < 3 || [llength $loads] < 4} {
        error "a table needs at least 3 slews and 4 loads to be checked between points"
    }
    set between_slew [expr {sqrt([lindex $slews 1] * [lindex $slews 2])}]
    set between_load [expr {([lindex $loads 2] + [lindex $loads 3]) / 2.0}]
    return [list [list [lindex $slews 0] [lindex $loads end]] [list $between_slew $between_load]]
}

# Items {name ok text} for every characterised cell of one library, and
# the static power of every cell without arcs
proc snmdl::recheck::library {corner lib extracted config out workers} {
    set library [snmdl::liberty::read $lib]
    set arcs [snmdl::liberty::arcs $library]
    set items [lightest $library $corner $snmdl::library::receivers [injected]]
    set jobs {}
    set wanted [dict create]
    foreach cell [dict keys $snmdl::char::cells] {
        set plan [snmdl::char::plan $cell $corner $extracted [snmdl::char::fixture $config $cell]]
        set description [dict get $plan description]
        dict set plan shift [pin_capacitance $library {*}[dict get $description receiver]]

        # input capacitance, as the characteriser defines it
        lassign [snmdl::char::inputs_deck [dict replace $plan shift 0.0]] deck names
        lappend jobs [list [list $cell inputs] [file join $out $corner $cell inputs] $deck]
        dict set wanted [list $cell inputs] [list $plan $names]

        # the receivers as the fixture holds them
        lassign [receiver_deck $plan] deck names
        lappend jobs [list [list $cell receivers] [file join $out $corner $cell receivers] $deck]
        dict set wanted [list $cell receivers] [list $plan $names]

        # each arc's two points in every side state in which its input
        # moves an output, every output of that input in one run
        set k 0
        foreach input [dict get $description inputs] {
            set mine {}
            foreach arc $arcs {
                if {[dict get $arc cell] eq $cell && [dict get $arc related] eq $input} {
                    lappend mine $arc
                }
            }
            if {![llength $mine]} {
                error "$lib has no arc of $cell from $input"
            }
            set table [dict get [lindex $mine 0] cell_rise]
            set j 0
            foreach point [points $table] {
                lassign $point slew load
                foreach state [states $description $input] {
                    set switching [snmdl::char::switching $description $input $state]
                    set control [snmdl::char::hold $plan $state]
                    lassign [snmdl::char::transient $plan vi_$input $input 0 $slew $load r $switching] lines names
                    lappend control {*}$lines
                    set deck [snmdl::char::deck $plan "recheck of $input" [dict create off {} control $control]]
                    lappend jobs [list [list $cell point $k] [file join $out $corner $cell point_$k] $deck]
                    dict set wanted [list $cell point $k] \
                        [list $plan $names [list $input $j] $slew $load $switching $mine $state]
                    incr k
                }
                incr j
            }
        }
    }

    # the static power of each cell without arcs
    dict for {cell description} $snmdl::char::placed {
        set deck [static_deck $cell $corner [file join $extracted $cell.spice] $description]
        lappend jobs [list [list $cell static] [file join $out $corner $cell static] $deck]
        dict set wanted [list $cell static] {}
    }
    set printed [snmdl::char::pool $jobs $workers ""]

    # fresh figures of each arc point, gathered over its side states
    set gathered [dict create]
    set places [dict create]
    dict for {key entry} $wanted {
        lassign $key cell kind
        set text [dict get $printed $key]
        if {$kind eq "static"} {
            set fresh [dict get [snmdl::char::figures $text static] static]
            set stated [stated_leakage $library $cell]
            lappend items [list "$cell/$corner/leakage" [leakage_ok $stated $fresh] \
                [format "static power: Liberty %.4g uW, ngspice %.4g uW" [expr {$stated * 1e6}] [expr {$fresh * 1e6}]]]
            continue
        }
        if {$kind eq "receivers"} {
            lassign $entry plan names
            set shift [dict get $plan shift]
            dict for {output farads} [receiver_figures $plan [snmdl::char::figures $text $names]] {
                lappend items [list "$cell/$corner/receiver/$output" [receiver_ok $farads $shift] \
                    [format "the fixture's receiver holds %.4g fF, the shift takes %.4g fF" \
                        [expr {$farads * 1e15}] [expr {$shift * 1e15}]]]
            }
            continue
        }
        if {$kind eq "inputs"} {
            lassign $entry plan names
            set fresh [snmdl::char::read_inputs [dict replace $plan shift 0.0] [snmdl::char::figures $text $names]]
            dict for {pin farads} $fresh {
                set stated [pin_capacitance $library $cell $pin]
                lappend items [list "$cell/$corner/capacitance/$pin" [factor_ok $stated $farads 0.0] \
                    [format "Liberty %.4g fF, ngspice %.4g fF" [expr {$stated * 1e15}] [expr {$farads * 1e15}]]]
            }
            continue
        }
        lassign $entry plan names group slew load switching mine state
        set figures [snmdl::char::figures $text $names]
        set count [expr {[llength $switching] / 2}]
        foreach {output sense} $switching {
            set energy 0.0
            foreach edge {1 2} {
                set energy [expr {$energy + [snmdl::char::energy $plan $figures $edge r $slew $load] / $count}]
            }
            set energy [expr {$energy - [snmdl::char::net_energy $plan $load]}]
            set key [string tolower "${output}_rise_r"]
            set fall [string tolower "${output}_fall_r"]
            dict lappend gathered [list $cell {*}$group] [dict create output $output sense $sense \
                state $state delay_rise [dict get $figures d_$key] delay_fall [dict get $figures d_$fall] \
                slew_rise [dict get $figures t_$key] slew_fall [dict get $figures t_$fall] energy $energy]
        }
        dict set places [list $cell {*}$group] [list $slew $load $mine]
    }

    dict for {group entries} $gathered {
        lassign $group cell input point
        lassign [dict get $places $group] slew load mine
        set suffix [expr {$point ? "/between" : ""}]
        lappend items {*}[judge $library $corner $cell $input $slew $load $mine $entries $suffix]
    }
    return $items
}

# Every side state in which input moves one of the outputs, in the order
# of the first output that it moves in each
proc snmdl::recheck::states {description input} {
    set found {}
    foreach output [dict get $description outputs] {
        foreach entry [snmdl::char::side_states $description $input $output] {
            set state [lindex $entry 0]
            if {$state ni $found} {
                lappend found $state
            }
        }
    }
    if {![llength $found]} {
        error "input $input moves no output of the cell"
    }
    return $found
}

# Items of one arc point, their names ending in suffix. entries hold an
# output's fresh figures, one side state each. As signoff's arcs check
# judges them, a delay must match the slowest side state and a slew lie
# within the span of the side states; the slew must also match the
# slowest state's own, and the energy lie within the factor of the span.
proc snmdl::recheck::judge {library corner cell input slew load mine entries {suffix ""}} {
    set items {}
    set where [format "slew %.4g ps, load %.4g fF" [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    set outputs {}
    foreach entry $entries {
        dict lappend outputs [dict get $entry output] $entry
    }
    dict for {output states} $outputs {
        set arc {}
        foreach candidate $mine {
            if {[dict get $candidate pin] eq $output} {
                set arc $candidate
            }
        }
        if {$arc eq ""} {
            lappend items [list "$cell/$corner/arc/$input-$output" 0 "the Liberty has no arc from $input to $output"]
            continue
        }
        foreach table_key {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $arc $table_key]} {
                lappend items [list "$cell/$corner/arc/$input-$output" 0 "the arc from $input to $output has no $table_key"]
                continue 2
            }
        }
        set senses [lsort -unique [lmap entry $states {dict get $entry sense}]]
        if {[llength $senses] != 1 || [dict get $arc sense] ne $senses} {
            lappend items [list "$cell/$corner/arc/$input-$output" 0 "the arc from $input to $output is [dict get $arc sense], the function makes it [join $senses { and }]"]
            continue
        }
        set span [format "%d side state%s" [llength $states] [expr {[llength $states] > 1 ? "s" : ""}]]
        foreach dir {rise fall} {
            set slowest [slowest_state $states $dir]
            foreach {kind table_key} [list delay cell_$dir slew ${dir}_transition] {
                set values [lsort -real [lmap entry $states {dict get $entry ${kind}_$dir}]]
                set stated [expr {[snmdl::liberty::lookup [dict get $arc $table_key] \
                    [expr {$slew * 1e9}] [expr {$load * 1e12}]] * 1e-9}]
                set ok [timing_within $kind $stated $values]
                set text [format "%s: Liberty %.4g ps, ngspice %s over %s" $where [expr {$stated * 1e12}] \
                    [picoseconds $values] $span]

                # the table holds the slowest side state, so its slew must be that state's too
                if {$kind eq "slew" && [llength $states] > 1} {
                    set own [dict get $slowest slew_$dir]
                    set ok [expr {$ok && [timing_ok $stated $own]}]
                    append text [format ", %.4g ps in the slowest" [expr {$own * 1e12}]]
                }
                lappend items [list "$cell/$corner/$kind/$input-$output/$dir$suffix" $ok $text]
            }
        }
        set values [lsort -real [lmap entry $states {dict get $entry energy}]]
        set stated [energy_sum $library $cell $output $input $slew $load]
        lappend items [list "$cell/$corner/energy/$input-$output$suffix" [energy_within $stated $values] \
            [format "%s: rise plus fall %.4g fJ in Liberty, ngspice %s over %s" $where [expr {$stated * 1e15}] \
                [span $values 1e15 fJ] $span]]
    }
    return $items
}

# The entry of the side state with the slowest delay of an edge (of two
# equal ones, the first)
proc snmdl::recheck::slowest_state {entries dir} {
    set found ""
    foreach entry $entries {
        if {$found eq "" || [dict get $entry delay_$dir] > [dict get $found delay_$dir]} {
            set found $entry
        }
    }
    return $found
}

# A delay against the slowest side state, a slew against the span of them
proc snmdl::recheck::timing_within {kind stated values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$kind eq "delay"} {
        return [timing_ok $stated $high]
    }
    if {$stated >= $low && $stated <= $high} {
        return 1
    }
    return [expr {[timing_ok $stated $low] || [timing_ok $stated $high]}]
}

proc snmdl::recheck::energy_within {stated values} {
    variable energy_floor
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$stated >= $low && $stated <= $high} {
        return 1
    }
    return [expr {[factor_ok $stated $low $energy_floor] || [factor_ok $stated $high $energy_floor]}]
}

proc snmdl::recheck::picoseconds {values} {
    span $values 1e12 ps
}

# Sorted values as "x unit" or "x to y unit", scaled
proc snmdl::recheck::span {values scale unit} {
    set low [format %.4g [expr {[lindex $values 0] * $scale}]]
    set high [format %.4g [expr {[lindex $values end] * $scale}]]
    if {$low eq $high} {
        return "$low $unit"
    }
    return "$low to $high $unit"
}

# rise_power plus fall_power of an output pin from one input, in J
proc snmdl::recheck::energy_sum {library cell output input slew load} {
    set cell_group [snmdl::liberty::group [lindex $library 2] cell $cell]
    set pin_group [snmdl::liberty::group [lindex $cell_group 2] pin $output]
    set total 0.0
    set found 0
    foreach power [snmdl::liberty::groups [lindex $pin_group 2] internal_power] {
        if {[snmdl::liberty::attribute [lindex $power 2] related_pin] ne $input} {
            continue
        }
        foreach kind {rise_power fall_power} {
            foreach table [snmdl::liberty::groups [lindex $power 2] $kind] {
                set total [expr {$total + [snmdl::liberty::lookup [snmdl::liberty::table [lindex $table 2]] \
                    [expr {$slew * 1e9}] [expr {$load * 1e12}]] * 1e-12}]
                incr found
            }
        }
    }
    if {$found != 2} {
        error "$cell $output has $found energy tables from $input, expected a rise and a fall"
    }
    return $total
}

# Static power

# A deck of its own for the static power of a cell without arcs, so that
# the figure does not come from the characteriser's supply terms: every
# power port on one source at VDD, each ground port back to ground through
# a 0 V source, the other ports open. The power is VDD times the current
# that the ground ports return.
proc snmdl::recheck::static_deck {cell corner netlist description} {
    set ports [snmdl::spice::ports $netlist $cell]
    set supplies [dict get $description supplies]
    dict for {port level} $supplies {
        if {$port ni $ports} {
            error "$netlist: $cell has no port $port"
        }
    }
    set nodes {}
    set returns {}
    foreach port $ports {
        if {![dict exists $supplies $port]} {
            lappend nodes $port
        } elseif {[dict get $supplies $port] eq "vdd"} {
            lappend nodes rail
        } else {
            lappend nodes $port
            lappend returns $port
        }
    }
    if {"rail" ni $nodes || ![llength $returns]} {
        error "$cell needs a power and a ground port for its static power, it has: $supplies"
    }
    set vdd [dict get [snmdl::spice::corner $corner] vdd]
    set lines [list "* snmdl::recheck $cell $corner static power"]
    lappend lines [string trimright [snmdl::spice::header $corner]]
    lappend lines ".include [file normalize $netlist]" "xdut $nodes $cell" "vrail rail 0 $vdd"
    set terms {}
    foreach port $returns {
        lappend lines "vret_$port $port 0 0"
        lappend terms "+ $vdd * i(vret_$port)"
    }
    lappend lines ".control" "op" "let static = 0 [join $terms { }]" \
        "echo \"snmdl: static = \$&static\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The static power that a library gives a cell, in W: its
# cell_leakage_power, or the library's default where it has none, as
# OpenSTA takes it, in the library's leakage_power_unit
proc snmdl::recheck::stated_leakage {library cell} {
    set top [lindex $library 2]
    set body [lindex [snmdl::liberty::group $top cell $cell] 2]
    if {[snmdl::liberty::has $body cell_leakage_power]} {
        set value [snmdl::liberty::attribute $body cell_leakage_power]
    } else {
        set value [snmdl::liberty::attribute $top default_cell_leakage_power]
    }
    if {![string is double -strict $value]} {
        error "the static power of $cell is not a number: '$value'"
    }
    return [expr {$value * [snmdl::liberty::leakage_unit $top]}]
}

# A stated static power against a fresh one: within the share of the
# fresh figure
proc snmdl::recheck::leakage_ok {stated fresh} {
    variable share
    return [expr {abs($stated - $fresh) <= $share * abs($fresh)}]
}

# The fixture receivers

# The receiver instance on each output of a fixture: a dict of output and
# {line index, input position, bias position}. Every output must land on
# exactly one fixture instance, an instance of the receiver cell, at the
# receiver's input. ports are the receiver's ports in netlist order.
proc snmdl::recheck::receivers {fixture outputs receiver ports} {
    lassign $receiver cell pin
    set lines [split $fixture \n]
    set input [lsearch -exact $ports $pin]
    set bias [lsearch -exact $ports [lindex [dict keys [dict get [snmdl::char::describe $cell] bias]] 0]]
    if {$input < 0 || $bias < 0} {
        error "$cell has no port $pin and bias port in '$ports'"
    }
    set found [dict create]
    foreach output $outputs {
        set hits {}
        set index 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[lsearch -exact [lrange $words 1 end] $output] >= 0} {
                if {![string match -nocase x* [lindex $words 0]]} {
                    error "the fixture ties $output to something other than an instance: [string trim $line]"
                }
                lappend hits $index $words
            }
            incr index
        }
        if {[llength $hits] != 2} {
            error "output $output lands on [expr {[llength $hits] / 2}] fixture instances, expected one receiver"
        }
        lassign $hits index words
        set nodes [lrange $words 1 end-1]
        if {[lindex $words end] ne $cell || [llength $nodes] != [llength $ports]} {
            error "output $output lands on '[join $words]', not on a $cell"
        }
        if {[lindex $nodes $input] ne $output || [llength [lsearch -all -exact $nodes $output]] != 1} {
            error "output $output lands on $cell [lindex $words 0] at a port other than $pin alone"
        }
        dict set found $output [list $index $input $bias]
    }
    return $found
}

# A deck that measures the capacitance of every output's receiver as the
# fixture holds it: the cell is taken out, a source drives each output in
# turn at the quickest slew, and the receiver's own injector is held off,
# as the characteriser measures an input. The rest of the fixture, the
# receiver's own load included, stays as it is.
proc snmdl::recheck::receiver_deck {plan} {
    set description [dict get $plan description]
    lassign [dict get $description receiver] cell pin
    set path [file join [file dirname [lindex [dict get $plan netlists] 0]] $cell.spice]
    set ports [snmdl::spice::ports $path $cell]
    set outputs [dict get $description outputs]
    set found [receivers [dict get $plan fixture] $outputs [dict get $description receiver] $ports]
    set off [lindex [dict values [dict get [snmdl::char::describe $cell] bias]] 0]
    set vdd [dict get $plan vdd]

    set lines [split [dict get $plan fixture] \n]
    dict for {output entry} $found {
        lassign $entry index input bias
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset words [expr {$bias + 1}] rcv_off
        lset lines $index [join $words]
    }
    lappend lines "vrcv_off rcv_off 0 [snmdl::char::level $off]"
    foreach output $outputs {
        lappend lines "vo_$output $output 0 pwl(0 0 1 0)"
    }

    set bare [dict create vdd $vdd shift 0.0 description [dict create outputs {} supplies {}]]
    set slew [lindex [dict get $plan slews] 0]
    set control {}
    set names {}
    foreach output $outputs {
        lassign [snmdl::char::transient $bare vo_$output $output 0 $slew 0.0 c_$output {}] more named
        lappend control {*}$more
        lappend names {*}$named
    }
    return [list [snmdl::char::deck_text $plan "fixture receivers" $lines $control] $names]
}

# The capacitance of each output's receiver in F, from the deck's figures
proc snmdl::recheck::receiver_figures {plan figures} {
    set slew [lindex [dict get $plan slews] 0]
    set found [dict create]
    foreach output [dict get $plan description outputs] {
        dict set found $output [snmdl::char::swing_capacitance $figures vo_$output c_$output $slew 0.0 \
            [dict get $plan vdd] 0]
    }
    return $found
}

# A receiver as the fixture holds it must present the capacitance that
# the load shift takes off, within the share either way
proc snmdl::recheck::receiver_ok {held shift} {
    variable receiver_share
    if {$shift <= 0} {
        error "the receiver's capacitance must be above zero, not $shift"
    }
    return [expr {abs($held - $shift) <= $receiver_share * $shift}]
}

# Items that hold each kind's receiver to no more capacitance than any
# injected input of that kind, since a net that lands on a smaller input
# would lie below the load grid. receivers maps a drain kind to its
# receiving {cell pin}, inputs maps it to every {cell pin} it may land on.
proc snmdl::recheck::lightest {library corner receivers inputs} {
    set items {}
    dict for {kind receiver} $receivers {
        lassign $receiver cell pin
        set received [pin_capacitance $library $cell $pin]
        set smallest ""
        foreach entry [dict get $inputs $kind] {
            if {$entry eq $receiver} {
                continue
            }
            lassign $entry other input
            set farads [pin_capacitance $library $other $input]
            if {$smallest eq "" || $farads < [lindex $smallest 1]} {
                set smallest [list "$other $input" $farads]
            }
        }
        set name "$cell/$corner/lightest/$pin"
        set text [format "%s %s receives %s drains with %.4g fF" $cell $pin $kind [expr {$received * 1e15}]]
        if {$smallest eq ""} {
            lappend items [list $name 1 "$text, and no other input takes them"]
            continue
        }
        lassign $smallest other farads
        lappend items [list $name [expr {$received <= $farads}] \
            [format "%s, the smallest other such input is %s with %.4g fF" $text $other [expr {$farads * 1e15}]]]
    }
    return $items
}

# The injected inputs of the library that each drain kind lands on
proc snmdl::recheck::injected {} {
    set inputs [dict create]
    foreach {drain input} {nout pin pout nin} {
        dict set inputs $drain [snmdl::library::inputs_of $input]
    }
    return $inputs
}

# The Liberty capacitance of a pin in F
proc snmdl::recheck::pin_capacitance {library cell pin} {
    set cell_group [snmdl::liberty::group [lindex $library 2] cell $cell]
    set pin_group [snmdl::liberty::group [lindex $cell_group 2] pin $pin]
    set value [snmdl::liberty::attribute [lindex $pin_group 2] capacitance]
    if {![string is double -strict $value] || $value <= 0} {
        error "the capacitance of $cell $pin is not a positive number: '$value'"
    }
    return [expr {$value * 1e-12}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {snmdl::spice::options [dict create -workers 2 -extracted build/extracted \
            -out build/recheck -lib lib -config signoff/snmdl.toml] $argv} options]} {
        puts stderr "recheck: $options"
        exit 2
    }
    dict with options {}
    set failed 0
    if {[catch {
        foreach corner {tt ss} {
            foreach item [snmdl::recheck::library $corner [file join ${-lib} snmdl_$corner.lib] \
                    ${-extracted} ${-config} ${-out} ${-workers}] {
                lassign $item name ok text
                puts "[expr {$ok ? "pass" : "FAIL"}] $name: $text"
                incr failed [expr {!$ok}]
            }
        }
    } message]} {
        puts stderr "recheck: $message"
        exit 1
    }
    puts "recheck: $failed failed"
    exit [expr {$failed > 0}]
}
