# ngspice control decks of the characteriser and the readers of their output

namespace eval snmdl::char {}

# Everything about one cell at one corner that the decks need
proc snmdl::char::plan {cell corner extracted fixture} {
    set description [describe $cell]
    set vdd [dict get [snmdl::spice::corner $corner] vdd]
    set netlist [file join $extracted $cell.spice]
    set ports [snmdl::spice::ports $netlist $cell]
    foreach pin [concat [dict get $description inputs] [dict get $description outputs] \
            [dict keys [dict get $description bias]] [dict keys [dict get $description supplies]]] {
        if {$pin ni $ports} {
            error "$netlist: $cell has no port $pin"
        }
    }
    set netlists [list $netlist]
    foreach used [fixture_cells $fixture] {
        set path [file join $extracted $used.spice]
        if {$path ni $netlists} {
            lappend netlists $path
        }
    }
    no_negative $fixture
    return [dict create cell $cell corner $corner vdd $vdd ports $ports \
        netlists $netlists fixture $fixture description $description \
        shift 0.0 loads {} slews $snmdl::char::slews]
}

# The subcircuits that fixture lines instantiate
proc snmdl::char::fixture_cells {fixture} {
    set used {}
    foreach line [split $fixture \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            set name [lindex $words end]
            if {$name ni $used} {
                lappend used $name
            }
        }
    }
    return $used
}

# The cell, its supplies and fixture, a source on every input and a
# capacitor on every output. Bias ports listed in off are cut from the
# fixture and held at their off level.
proc snmdl::char::circuit {plan {off {}}} {
    set description [dict get $plan description]
    set nodes {}
    foreach port [dict get $plan ports] {
        lappend nodes [expr {$port in $off ? "${port}_off" : $port}]
    }
    set lines [list "xdut $nodes [dict get $plan cell]"]
    dict for {port level} [dict get $description supplies] {
        lappend lines "vs_$port $port 0 [level $level]"
    }
    foreach port $off {
        set volts [level [dict get $description bias $port]]
        lappend lines "vb_$port ${port}_off 0 pwl(0 $volts 1 $volts)"
    }
    lappend lines {*}[split [dict get $plan fixture] \n]
    foreach pin [dict get $description inputs] {
        lappend lines "vi_$pin $pin 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $description outputs] {
        lappend lines "cl_$pin $pin 0 1f"
    }
    return $lines
}

proc snmdl::char::level {level} {
    if {$level eq "vdd"} {
        return "{vdd}"
    }
    return $level
}

proc snmdl::char::deck {plan title body} {
    return [deck_text $plan $title [circuit $plan [dict get $body off]] [dict get $body control]]
}

# A deck of the plan's corner and netlists around circuit and control lines
proc snmdl::char::deck_text {plan title lines control} {
    set text "* snmdl::char [dict get $plan cell] [dict get $plan corner] $title\n"
    append text [snmdl::spice::header [dict get $plan corner]]
    foreach path [dict get $plan netlists] {
        if {![file readable $path]} {
            error "no netlist $path"
        }
        append text ".include [file normalize $path]\n"
    }
    append text [join $lines \n]\n
    append text ".option method=gear reltol=1e-4\n.control\n"
    append text [join $control \n]\n
    append text "quit\n.endc\n.end\n"
    return $text
}

# Times of one two-edge transient: the input leaves its first level at
# first, comes back at second, and the run ends at stop. The fixed part
# of the window covers the output's own capacitance. The fall of
# np_oai22's Y is a receiver's injector current into its wide PMOS drains
# and the receiver, about 15 fF at ss, and needs some 1.4 ns to settle
# at the lightest load, so 0.5 ns was too short.
proc snmdl::char::timing {slew load} {
    set ramp [expr {$slew / ($snmdl::char::slew_high - $snmdl::char::slew_low)}]
    set window [expr {$ramp + 1.0e-9 + 0.15e-9 * $load / 1e-15}]
    set first 0.1e-9
    set second [expr {$first + $ramp + $window}]
    set stop [expr {$second + $ramp + $window}]
    return [dict create ramp $ramp window $window first $first second $second stop $stop]
}

# Control lines that run one transient in which source (on node) leaves
# its start level (0 or 1) and comes back, and measure the delay and slew
# of each switching output (a list of output and sense) and the charge
# that the supplies and the source gave
proc snmdl::char::transient {plan source node start slew load tag switching} {
    set vdd [dict get $plan vdd]
    set description [dict get $plan description]
    set t [timing $slew $load]
    dict with t {}
    set from [expr {$start ? $vdd : 0.0}]
    set to [expr {$start ? 0.0 : $vdd}]
    set lines {}
    lappend lines [format "alter @%s\[pwl\] = \[ 0 %g %.6g %g %.6g %g %.6g %g %.6g %g \]" \
        $source $from $first $from [expr {$first + $ramp}] $to $second $to \
        [expr {$second + $ramp}] $from]
    set farads [capacitor $plan $load]
    foreach output [dict get $description outputs] {
        lappend lines [format "alter cl_%s = %.6g" $output $farads]
    }
    lappend lines [format "tran 1p %.6g 0 2p" $stop]
    set names {}
    set middle [expr {$snmdl::char::delay_share * $vdd}]
    set lower [expr {$snmdl::char::slew_low * $vdd}]
    set upper [expr {$snmdl::char::slew_high * $vdd}]
    foreach {edge at} [list 1 $first 2 $second] {
        set node_rises [expr {($edge == 1) != $start}]
        set node_dir [expr {$node_rises ? "rise" : "fall"}]
        foreach {output sense} $switching {
            set output_rises [expr {$node_rises == ($sense eq "positive_unate")}]
            set dir [expr {$output_rises ? "rise" : "fall"}]
            set key [string tolower "${output}_${dir}_$tag"]
            lappend lines [format "meas tran d_%s trig v(%s) val=%.6g %s=1 td=%.6g targ v(%s) val=%.6g %s=1 td=%.6g" \
                $key $node $middle $node_dir $at $output $middle $dir $at]
            lassign [expr {$output_rises ? [list $lower $upper] : [list $upper $lower]}] low high
            lappend lines [format "meas tran t_%s trig v(%s) val=%.6g %s=1 td=%.6g targ v(%s) val=%.6g %s=1 td=%.6g" \
                $key $output $low $dir $at $output $high $dir $at]
            lappend names d_$key t_$key
        }
        set end [expr {($edge == 1 ? $second : $stop) - 1e-12}]
        foreach name [concat [lmap port [dict keys [dict get $description supplies]] {string cat vs_$port}] $source] {
            set key [string tolower "${name}_${edge}_$tag"]
            lappend lines [format "meas tran q_%s integ i(%s) from=%.6g to=%.6g" $key $name $at $end]
            lappend lines [format "meas tran i_%s find i(%s) at=%.6g" $key $name $end]
            lappend names q_$key i_$key
        }
    }
    foreach name $names {
        lappend lines "echo \"snmdl: $name = \$&$name\""
    }
    lappend lines "destroy all"
    return [list $lines $names]
}

# The capacitor that stands for load index C: the fixture already holds
# the receiver, whose capacitance is the plan's shift
proc snmdl::char::capacitor {plan load} {
    set farads [expr {$load - [dict get $plan shift]}]
    if {$farads < -1e-21} {
        error [format "load %.4g fF is below the receiver's %.4g fF, which no net carries" \
            [expr {$load * 1e15}] [expr {[dict get $plan shift] * 1e15}]]
    }
    return [expr {max(0.0, $farads)}]
}

# The figures that the decks echo, exactly those named
proc snmdl::char::figures {out names} {
    return [snmdl::spice::echoed $out $names snmdl]
}

# Charge that a source gave in one edge of a transient, beyond its
# standing current at the end of it
proc snmdl::char::charge {figures source edge tag slew load} {
    set t [timing $slew $load]
    set span [expr {$edge == 1 ? [dict get $t second] - [dict get $t first] \
        : [dict get $t stop] - [dict get $t second]} - 1e-12]
    set key [string tolower "${source}_${edge}_$tag"]
    return [expr {[dict get $figures q_$key] - [dict get $figures i_$key] * $span}]
}

# Energy that the cell's supplies gave in one edge, beyond standing current
proc snmdl::char::energy {plan figures edge tag slew load} {
    set joules 0.0
    dict for {port level} [dict get $plan description supplies] {
        set volts [expr {$level eq "vdd" ? [dict get $plan vdd] : $level}]
        set charge [charge $figures vs_$port $edge $tag $slew $load]
        set joules [expr {$joules - $volts * $charge}]
    }
    return $joules
}

# The energy of the net that a rising output charges, C V^2 at load index
# C, which leaves the rise's internal energy. A PMOS open drain charges
# its net from the cell's own supply, and OpenSTA counts that charge again
# as the net's switching power. An NMOS open drain's net is charged by the
# receiver's injector from another supply, which the cell's supplies
# never see.
proc snmdl::char::net_energy {plan load} {
    switch -- [dict get $plan description kind] {
        nout {return 0.0}
        pout {return [expr {$load * [dict get $plan vdd] ** 2}]}
        default {error "no open-drain kind '[dict get $plan description kind]'"}
    }
}

# Every input state, as dicts of pin and 0 or 1
proc snmdl::char::input_states {description} {
    return [levels [dict get $description inputs]]
}

# Every combination of levels of pins, the first pin counting fastest
proc snmdl::char::levels {pins} {
    set states {}
    for {set bits 0} {$bits < (1 << [llength $pins])} {incr bits} {
        set state [dict create]
        set k 0
        foreach pin $pins {
            dict set state $pin [expr {($bits >> $k) & 1}]
            incr k
        }
        lappend states $state
    }
    return $states
}

# Liberty's when text of an input state
proc snmdl::char::when {state} {
    set terms {}
    dict for {pin bit} $state {
        lappend terms [expr {$bit ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Control lines that hold inputs at the levels of a state
proc snmdl::char::hold {plan state} {
    set vdd [dict get $plan vdd]
    set lines {}
    dict for {pin bit} $state {
        set volts [expr {$bit ? $vdd : 0.0}]
        lappend lines [format "alter @vi_%s\[pwl\] = \[ 0 %g 1 %g \]" $pin $volts $volts]
    }
    return $lines
}

# Capacitance of every input and bias pin: each moves at the quickest
# slew with the fixture alone on the outputs and the cell's own injectors
# held off
proc snmdl::char::inputs_deck {plan} {
    set description [dict get $plan description]
    set slew [lindex [dict get $plan slews] 0]
    set load [dict get $plan shift]
    set control {}
    set names {}
    foreach pin [dict get $description inputs] {
        set state [lindex [first_state $description $pin] 0]
        lappend control {*}[hold $plan $state]
        lassign [transient $plan vi_$pin $pin 0 $slew $load c_$pin {}] lines more
        lappend control {*}$lines
        lappend names {*}$more
    }
    set rest [lindex [input_states $description] 0]
    dict for {port level} [dict get $description bias] {
        lappend control {*}[hold $plan $rest]
        lassign [transient $plan vb_$port ${port}_off [expr {$level eq "vdd"}] $slew $load c_$port {}] lines more
        lappend control {*}$lines
        lappend names {*}$more
    }
    set deck [deck $plan "input capacitance" [dict create off [dict keys [dict get $description bias]] control $control]]
    return [list $deck $names]
}

# The first side state in which pin moves some output, with that output's
# sense: {state output sense}
proc snmdl::char::first_state {description pin} {
    foreach output [dict get $description outputs] {
        set states [side_states $description $pin $output]
        if {[llength $states]} {
            lassign [lindex $states 0] state sense
            return [list $state $output $sense]
        }
    }
    error "input $pin moves no output of the cell"
}

proc snmdl::char::read_inputs {plan figures} {
    set description [dict get $plan description]
    set slew [lindex [dict get $plan slews] 0]
    set load [dict get $plan shift]
    set vdd [dict get $plan vdd]
    set found [dict create]
    foreach pin [dict get $description inputs] {
        dict set found $pin [swing_capacitance $figures vi_$pin c_$pin $slew $load $vdd 0]
    }
    dict for {port level} [dict get $description bias] {
        dict set found $port [swing_capacitance $figures vb_$port c_$port $slew $load $vdd \
            [expr {$level eq "vdd"}]]
    }
    return $found
}

# Mean of the charge over swing of the two edges of a source that starts
# at level start. A source gives charge (negative current into it) on a
# rising edge and takes it back on a falling one; any other sign is no
# capacitance.
proc snmdl::char::swing_capacitance {figures source tag slew load vdd start} {
    set values {}
    foreach edge {1 2} {
        set charge [charge $figures $source $edge $tag $slew $load]
        set rising [expr {($edge == 1) != $start}]
        if {($rising && $charge >= 0) || (!$rising && $charge <= 0)} {
            error [format "%s took %.4g C on its %s edge, against the sense of a capacitance" \
                $source $charge [expr {$rising ? "rising" : "falling"}]]
        }
        lappend values [expr {abs($charge) / $vdd}]
    }
    return [expr {([lindex $values 0] + [lindex $values 1]) / 2.0}]
}

# Leakage in every input state, and the side-state probes at the middle of
# the grid where an arc has more than one side state
proc snmdl::char::states_deck {plan} {
    set description [dict get $plan description]
    set vdd [dict get $plan vdd]
    set control {}
    set names {}
    set k 0
    foreach state [input_states $description] {
        lappend control {*}[hold $plan $state]
        lappend control op
        set terms {}
        dict for {port level} [dict get $description supplies] {
            lappend terms "- [expr {$level eq "vdd" ? $vdd : $level}] * i(vs_$port)"
        }
        dict for {pin bit} $state {
            lappend terms "- [expr {$bit ? $vdd : 0.0}] * i(vi_$pin)"
        }
        lappend control "let leak_$k = 0 [join $terms { }]"
        lappend control "echo \"snmdl: leak_$k = \$&leak_$k\""
        lappend control "destroy all"
        lappend names leak_$k
        incr k
    }
    foreach probe [probes $plan] {
        lassign $probe pin index state switching
        lassign [middle $plan] slew load
        lappend control {*}[hold $plan $state]
        lassign [transient $plan vi_$pin $pin 0 $slew $load p_${pin}_$index $switching] lines more
        lappend control {*}$lines
        lappend names {*}$more
    }
    set deck [deck $plan "leakage and side states" [dict create off {} control $control]]
    return [list $deck $names]
}

proc snmdl::char::middle {plan} {
    set at [expr {[llength [dict get $plan slews]] / 2}]
    return [list [lindex [dict get $plan slews] $at] [lindex [dict get $plan loads] $at]]
}

# Side states of each input, numbered, with the outputs each one moves:
# {pin index state {output sense ...}}. Only inputs with a choice are probed.
proc snmdl::char::probes {plan {all 0}} {
    set description [dict get $plan description]
    set found {}
    foreach pin [dict get $description inputs] {
        set states [dict create]
        foreach output [dict get $description outputs] {
            foreach entry [side_states $description $pin $output] {
                lassign $entry state sense
                dict lappend states $state $output $sense
            }
        }
        if {[dict size $states] > 1 || $all} {
            set index 0
            dict for {state switching} $states {
                lappend found [list $pin $index $state $switching]
                incr index
            }
        }
    }
    return $found
}

proc snmdl::char::read_states {plan figures} {
    set description [dict get $plan description]
    set leakage {}
    set k 0
    foreach state [input_states $description] {
        lappend leakage [list [when $state] [dict get $figures leak_$k]]
        incr k
    }
    return $leakage
}

# The state in which each arc is slowest: a dict of {pin output edge} and
# state. Arcs with one side state take it without a probe.
proc snmdl::char::choose {plan figures} {
    set chosen [dict create]
    set candidates [dict create]
    foreach probe [probes $plan 1] {
        lassign $probe pin index state switching
        foreach {output sense} $switching {
            foreach dir {rise fall} {
                dict lappend candidates [list $pin $output $dir] [list $state $index]
            }
        }
    }
    dict for {arc entries} $candidates {
        lassign $arc pin output dir
        if {[llength $entries] == 1} {
            dict set chosen $arc [lindex $entries 0 0]
            continue
        }
        set measured {}
        foreach entry $entries {
            lassign $entry state index
            set key [string tolower "${output}_${dir}_p_${pin}_$index"]
            lappend measured [list $state [dict get $figures d_$key]]
        }
        dict set chosen $arc [slowest $measured]
    }
    return $chosen
}

# One deck a pin and side state: the whole grid, every switching output
proc snmdl::char::grid_deck {plan pin state switching} {
    set control [hold $plan $state]
    set names {}
    set k 0
    foreach slew [dict get $plan slews] {
        set j 0
        foreach load [dict get $plan loads] {
            lassign [transient $plan vi_$pin $pin 0 $slew $load g_${k}_$j $switching] lines more
            lappend control {*}$lines
            lappend names {*}$more
            incr j
        }
        incr k
    }
    set deck [deck $plan "grid of $pin in [when $state]" [dict create off {} control $control]]
    return [list $deck $names]
}

# Tables of the arcs that a grid deck measured: a dict of {output dir}
# and {delay slew energy}, each a list of rows (slews) of columns (loads)
proc snmdl::char::read_grid {plan figures switching} {
    set tables [dict create]
    set count [expr {[llength $switching] / 2}]
    foreach {output sense} $switching {
        foreach dir {rise fall} {
            set delay {}
            set slewed {}
            set joules {}
            set k 0
            foreach slew [dict get $plan slews] {
                set rows [list {} {} {}]
                set j 0
                foreach load [dict get $plan loads] {
                    set key [string tolower "${output}_${dir}_g_${k}_$j"]
                    if {![dict exists $figures d_$key] || ![dict exists $figures t_$key]} {
                        error "grid point $k $j of $output $dir was not measured"
                    }
                    set d [dict get $figures d_$key]
                    set t [dict get $figures t_$key]
                    set window [dict get [timing $slew $load] window]
                    set ramp [dict get [timing $slew $load] ramp]
                    # a delay may be negative: a slow input can cross its
                    # middle after the output has
                    if {$t <= 0} {
                        error "$output $dir at slew $slew, load $load: slew $t s"
                    }
                    if {$ramp / 2 + $d + 4 * $t > $window} {
                        error "$output $dir at slew $slew, load $load does not settle in its window of $window s"
                    }
                    # the input rises on the first edge, so a negative
                    # output falls there and rises on the second
                    set input_rises [expr {($dir eq "rise") == ($sense eq "positive_unate")}]
                    set edge [expr {$input_rises ? 1 : 2}]
                    set energy [expr {[energy $plan $figures $edge g_${k}_$j $slew $load] / $count}]
                    if {$dir eq "rise"} {
                        set energy [expr {$energy - [net_energy $plan $load]}]
                    }
                    lset rows 0 end+1 $d
                    lset rows 1 end+1 $t
                    lset rows 2 end+1 $energy
                    incr j
                }
                lappend delay [lindex $rows 0]
                lappend slewed [lindex $rows 1]
                lappend joules [lindex $rows 2]
                incr k
            }
            dict set tables [list $output $dir] [list $delay $slewed $joules]
        }
    }
    return $tables
}
