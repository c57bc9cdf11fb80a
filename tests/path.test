# tcl/bench/path.tcl: the limit, the readers of both tools, the netlists and a short run
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases path]
source [file join $root tcl bench path.tcl]
set out [file join $root build path test]
file delete -force $out
file mkdir $out

proc case {name} {
    snmdl::spice::slurp [file join $::cases $name]
}

# the message of an error, or "no error"
proc fails {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a table row whose STA time is ratio times the ngspice time
proc row {ratio {name ""}} {
    dict create corner tt wire 2e-15 edge $name sta [expr {$ratio * 100e-12}] spice 100e-12
}

# a stage row whose STA time is ratio times the ngspice time
proc stage_row {ratio stage edge} {
    snmdl::path::stage_row tt 2e-15 $edge $stage [expr {$ratio * 100e-12}] 100e-12
}

# STA stage delays, against the arrivals that sta_good.out prints
proc sta_stages {text} {
    lassign [snmdl::path::sta_figures [case sta_good.out] 2e-15] arrivals
    snmdl::path::sta_stages $text $arrivals
}

# ngspice stage delays of a case, against the path delays of spice_good.out
proc spice_stages {text} {
    snmdl::path::spice_stages $text [snmdl::path::spice_figures [case spice_good.out]]
}

# a delay table in ps, by stage and Q edge
proc picoseconds {delays} {
    dict map {stage edges} $delays {
        dict map {edge value} $edges {format %.4f [expr {$value * 1e12}]}
    }
}

# The instances of a Verilog netlist as {cell name pins}
proc instances {text} {
    set found {}
    foreach {- cell name body} [regexp -all -inline -line {^\s+(\S+) (\S+) \((.*)\);$} $text] {
        set pins {}
        foreach {- port net} [regexp -all -inline {\.(\w+)\((\w+)\)} $body] {
            lappend pins $port $net
        }
        lappend found [list $cell $name $pins]
    }
    return $found
}

# By net of a Verilog netlist: its open drains, CMOS outputs and injected
# inputs as lists of instance/pin
proc net_kinds {text} {
    set nets [dict create]
    foreach instance [instances $text] {
        lassign $instance cell name pins
        dict for {port net} $pins {
            if {$cell eq "sg13g2_dfrbp_1"} {
                set kind [expr {$port in {Q Q_N} ? "cmos" : "listen"}]
            } elseif {[string match Y* $port]} {
                set kind drain
            } elseif {$port in {A B C D}} {
                set kind injected
            } else {
                continue
            }
            dict lappend nets $net $kind $name/$port
        }
    }
    return $nets
}

# How many pins of a kind a net holds
proc kind_count {nets net kind} {
    set count 0
    foreach {found -} [dict get $nets $net] {
        incr count [expr {$found eq $kind}]
    }
    return $count
}

# The short run of a corner at 2 fF on freshly extracted netlists, each
# corner compared once for all the tests that look at it
proc short {corner} {
    global root out
    if {![info exists ::extracted]} {
        exec signoff extract [file join $root signoff snmdl.toml] pn_inv1 pn_inv4 pn_aoi22 inj_bias \
            sg13g2_dfrbp_1 -j 1 --to [file join $out extracted] --out [file join $out signoff]
        set ::extracted 1
    }
    if {![info exists ::runs($corner)]} {
        set ::runs($corner) [snmdl::path::compare [file join $out extracted] [file join $out run] \
            $corner 2e-15]
    }
    return $::runs($corner)
}

# every order of a list
proc orders {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set found {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach order [orders $rest] {
            lappend found [linsert $order 0 $item]
        }
    }
    return $found
}

# limit
test path-1.1 {STA 10.1% slower than ngspice fails} -body {
    snmdl::path::within 110.1e-12 100e-12
} -result 0

test path-1.2 {STA 9.9% slower than ngspice passes} -body {
    snmdl::path::within 109.9e-12 100e-12
} -result 1

test path-1.3 {STA 10.1% faster than ngspice fails} -body {
    snmdl::path::within 89.9e-12 100e-12
} -result 0

test path-1.4 {STA 9.9% faster than ngspice passes} -body {
    snmdl::path::within 90.1e-12 100e-12
} -result 1

test path-1.5 {the misses are the rows past the limit on either side} -body {
    lmap row [snmdl::path::misses [list [row 0.899 a] [row 0.901 b] [row 1.099 c] [row 1.101 d]]] {
        dict get $row edge
    }
} -result {a d}

test path-1.6 {the worst ratio is found in every order} -body {
    set picked {}
    foreach order [orders {0.95 1.07 0.92 1.02}] {
        set worst [snmdl::path::worst [lmap ratio $order {row $ratio $ratio}]]
        lappend picked [dict get $worst edge]
    }
    list [llength $picked] [lsort -unique $picked]
} -result {24 0.92}

test path-1.7 {a slow ratio further from 1 beats a fast one, in both orders} -body {
    list [dict get [snmdl::path::worst [list [row 0.92 fast] [row 1.09 slow]]] edge] \
        [dict get [snmdl::path::worst [list [row 1.09 slow] [row 0.92 fast]]] edge]
} -result {slow slow}

test path-1.8 {no rows to compare fails} -body {
    fails {snmdl::path::worst {}}
} -result {no rows to compare}

test path-1.9 {the report gives the table, the exit net, the worst row and a failing code} -body {
    snmdl::path::report [list [row 0.95 rise] [row 1.101 fall]] \
        {tt {ff1/D {1.333e-15 2.652e-15} xe/A {2.38e-15 2.38e-15}}}
} -output [join [list "| corner | W (fF) | Q edge | STA (ps) | ngspice (ps) | ratio |" \
    "|---|---|---|---|---|---|" "| tt | 2 | rise | 95.0 | 100.0 | 0.950 |" \
    "| tt | 2 | fall | 110.1 | 100.0 | 1.101 |" "" \
    "tt: exit net n5 holds W plus ff1/D 1.333 to 2.652 fF and xe/A 2.380 fF" \
    "worst: tt, W 2 fF, Q fall, ratio 1.101" "path: 1 of 2 off by more than 10%" ""] \n] -result 1

test path-1.10 {a report within the limit passes} -body {
    snmdl::path::report [list [row 0.95 rise] [row 1.099 fall]] {tt {xe/A {2.38e-15 2.38e-15}}}
} -match glob -output "*path: all 2 within 10%\n" -result 0

test path-1.11 {the worst stage is picked in both orders, slow or fast} -body {
    set picked {}
    foreach fast {0.826 0.803} {
        set pair [list [stage_row $fast x2 rise] [stage_row 1.184 x3 fall]]
        foreach rows [list $pair [lreverse $pair]] {
            set worst [snmdl::path::worst $rows]
            lappend picked "[dict get $worst stage] [dict get $worst edge]"
        }
    }
    set picked
} -result {{x3 fall} {x3 fall} {x2 rise} {x2 rise}}

test path-1.12 {the stage report gives the table, the worst stage and every miss} -body {
    snmdl::path::stage_report [list [stage_row 0.983 ff0 rise] [stage_row 0.826 x2 rise] \
        [stage_row 1.184 x3 fall]]
} -output [join [list \
    "| corner | W (fF) | stage | cell | input | output | STA (ps) | ngspice (ps) | ratio |" \
    "|---|---|---|---|---|---|---|---|---|" \
    "| tt | 2 | ff0 | sg13g2_dfrbp_1 | CLK rise | Q rise | 98.3 | 100.0 | 0.983 |" \
    "| tt | 2 | x2 | pn_inv4 | A fall | Y0 rise | 82.6 | 100.0 | 0.826 |" \
    "| tt | 2 | x3 | pn_aoi22 | A fall | Y rise | 118.4 | 100.0 | 1.184 |" "" \
    "worst stage: tt, W 2 fF, x3 (pn_aoi22), A fall to Y rise, ratio 1.184" \
    "stages: 2 of 3 off by more than 10%, not counted in the exit code" \
    "stage miss: tt, W 2 fF, x2 (pn_inv4), A fall to Y0 rise, ratio 0.826" \
    "stage miss: tt, W 2 fF, x3 (pn_aoi22), A fall to Y rise, ratio 1.184" ""] \n] -result {}

test path-1.13 {a stage report within the limit lists no miss} -body {
    snmdl::path::stage_report [list [stage_row 1.099 x5 rise] [stage_row 0.901 x5 fall]]
} -match glob -output "*\nstages: 0 of 2 off by more than 10%, not counted in the exit code\n" -result {}

# STA reader
test path-2.1 {STA arrivals and the exit net's load pins are read} -body {
    lassign [snmdl::path::sta_figures [case sta_good.out] 2e-15] arrivals loads
    list [format %.4g [dict get $arrivals rise]] [format %.4g [dict get $arrivals fall]] \
        [dict map {pin range} $loads {lmap value $range {format %.4g $value}}]
} -result {5.166e-10 5.89e-10 {ff1/D {1.333e-15 2.652e-15} xe/A {2.38e-15 2.38e-15}}}

test path-2.2 {a missing arrival line fails} -body {
    fails {snmdl::path::sta_figures [case sta_missing.out] 2e-15}
} -result {figure fall was not printed}

test path-2.3 {an arrival with a unit stuck on fails} -body {
    fails {snmdl::path::sta_figures [case sta_garbled.out] 2e-15}
} -result {figure rise is not a number: '0.516582ns'}

test path-2.4 {an infinite arrival fails} -body {
    fails {snmdl::path::sta_figures [case sta_inf.out] 2e-15}
} -result {figure rise is not a number: 'INF'}

test path-2.5 {a warning line fails} -body {
    fails {snmdl::path::sta_figures [case sta_warning.out] 2e-15}
} -match glob -result {sta reported 'Warning 1140: *'}

test path-2.6 {a time unit other than ns fails} -body {
    fails {snmdl::path::sta_figures [case sta_units.out] 2e-15}
} -result {sta: time unit is not 1ns alone (1ps)}

test path-2.7 {an arrival that is not after the clock fails} -body {
    fails {snmdl::path::sta_figures [string map {"path: fall = 0.588975" "path: fall = 0"} \
        [case sta_good.out]] 2e-15}
} -result {sta: Q fall arrives at 0.0 ns, not after the clock}

test path-2.8 {a wire other than the one asked for fails} -body {
    fails {snmdl::path::sta_figures [case sta_good.out] 8e-15}
} -result {sta: wire on n5 is 2 fF, not 8 fF}

test path-2.9 {no report of the exit net fails} -body {
    fails {snmdl::path::sta_figures [case sta_nonet.out] 2e-15}
} -result {sta: 0 reports of net n5, expected one}

test path-2.10 {empty output fails} -body {
    fails {snmdl::path::sta_figures "" 2e-15}
} -result {sta: time unit is not 1ns alone ()}

test path-2.11 {a load pin left out of the net report fails} -body {
    fails {snmdl::path::sta_figures [string map {" xe/A input (pn_inv1) 0.002380\n" ""} \
        [case sta_good.out]] 2e-15}
} -result {sta: n5 lists 1 load pins, not as many as it counts}

test path-2.12 {load pins that do not add up to the pin capacitance fail} -body {
    fails {snmdl::path::sta_figures [string map {"Pin capacitance: 0.003713-0.005032" \
        "Pin capacitance: 0.003713-0.005132"} [case sta_good.out]] 2e-15}
} -result {sta: load pins of n5 add up to 5.032 fF, its pin capacitance is 5.132 fF}

test path-2.13 {a load capacitance with a unit stuck on fails} -body {
    fails {snmdl::path::sta_figures [string map {"(pn_inv1) 0.002380" "(pn_inv1) 0.002380pF"} \
        [case sta_good.out]] 2e-15}
} -result {sta: capacitance '0.002380pF' is not a number or a range}

test path-2.14 {a capacitance range that runs backwards fails} -body {
    fails {snmdl::path::sta_figures [string map {0.001333-0.002652 0.002652-0.001333} \
        [case sta_good.out]] 2e-15}
} -result {sta: capacitance range '0.002652-0.001333' runs backwards}

test path-2.15 {an unknown line in the net report fails} -body {
    fails {snmdl::path::sta_figures [string map {"Number of pins: 3" "Number of pins: three"} \
        [case sta_good.out]] 2e-15}
} -result {sta: unparsed line in the report of n5: 'Number of pins: three'}

test path-2.16 {a missing wire line fails} -body {
    fails {snmdl::path::sta_figures [string map {" Wire capacitance: 0.002000\n" ""} \
        [case sta_good.out]] 2e-15}
} -result {sta: no 'Wire capacitance' line for n5}

test path-2.17 {STA stage delays are read by stage and Q edge} -body {
    picoseconds [sta_stages [case sta_good.out]]
} -result {ff0 {rise 237.6300 fall 217.7020} x1 {rise 51.5160 fall 75.8390} x2 {rise 55.6850 fall 83.5980} x3 {rise 67.7770 fall 79.4430} x4 {rise 36.9210 fall 77.9800} x5 {rise 67.0510 fall 54.4130}}

test path-2.18 {a missing stage line fails} -body {
    fails {sta_stages [case sta_stage_missing.out]}
} -result {sta: a path report has 0 points for x3/Y, expected one}

test path-2.19 {a stage delay with a unit stuck on fails} -body {
    fails {sta_stages [case sta_stage_garbled.out]}
} -result {sta: garbled path point for x4/Y: '0.004380    0.080362    0.036921ns   0.449530 ^ x4/Y (pn_inv1)'}

test path-2.20 {a stage whose output follows its input fails} -body {
    fails {sta_stages [string map {"^ x2/Y0" "v x2/Y0"} [case sta_good.out]]}
} -result {sta: x2/Y0 falls after its input falls on Q rise}

test path-2.21 {a second path for one Q edge fails} -body {
    fails {sta_stages [case sta_twopaths.out]}
} -result {sta: Q rise reported twice}

test path-2.22 {path points with their columns in another order fail} -body {
    fails {sta_stages [string map {"Cap        Slew" "Slew        Cap"} [case sta_good.out]]}
} -result {sta: path report header is 'Slew        Cap       Delay        Time   Description', not Cap, Slew, Delay, Time, Description}

test path-2.23 {stages that do not add up to the arrival fail} -body {
    lassign [snmdl::path::sta_figures [case sta_good.out] 2e-15] arrivals
    fails {snmdl::path::sta_stages [case sta_good.out] [dict replace $arrivals fall 0.59e-9]}
} -result {sta: stages on Q fall add up to 0.588975 ns, the path arrives at 0.590000 ns}

test path-2.24 {output without path reports fails} -body {
    fails {sta_stages ""}
} -result {sta: no path report for Q rise}

test path-2.25 {a path that leaves the clock pin later than the clock edge fails} -body {
    fails {sta_stages [string map {"0.000000    0.000000 ^ ff0/CLK" "0.000000    0.010000 ^ ff0/CLK"} \
        [case sta_good.out]]}
} -result {sta: the path leaves ff0/CLK on a rise at 0.010000 ns, not on the rise at 0}

test path-2.26 {a path from the falling clock fails} -body {
    fails {sta_stages [string map {"^ ff0/CLK" "v ff0/CLK"} [case sta_good.out]]}
} -result {sta: the path leaves ff0/CLK on a fall at 0.000000 ns, not on the rise at 0}

# ngspice reader
test path-3.1 {ngspice delays are read from the prefixed lines} -body {
    snmdl::path::spice_figures [case spice_good.out]
} -result {rise 4.66349e-10 fall 5.37726e-10}

test path-3.2 {the measure's own lines are not taken for the figures} -body {
    fails {snmdl::path::spice_figures [case spice_missing.out]}
} -result {figure rise was not printed}

test path-3.3 {a delay with a unit stuck on fails} -body {
    fails {snmdl::path::spice_figures [case spice_garbled.out]}
} -result {figure fall is not a number: '5.37726E-10 s'}

test path-3.4 {a negative delay fails} -body {
    fails {snmdl::path::spice_figures [case spice_negative.out]}
} -result {ngspice: Q rise delay is -4.1e-12 s, not positive}

test path-3.5 {a delay printed twice fails} -body {
    fails {snmdl::path::spice_figures [case spice_doubled.out]}
} -result {figure rise printed twice}

test path-3.6 {no output fails} -body {
    fails {snmdl::path::spice_figures ""}
} -result {figure rise was not printed}

test path-3.7 {a measure that failed fails} -body {
    fails {snmdl::path::spice_figures [string map {"path: rise = 4.66349E-10" "path: rise = "} \
        [case spice_good.out]]}
} -result {figure rise has no value; its measurement failed}

test path-3.8 {a delay just past the time to settle fails} -body {
    fails {snmdl::path::spice_figures [string map {"path: rise = 4.66349E-10" "path: rise = 1.50001E-09"} \
        [case spice_good.out]]}
} -result {ngspice: Q rise delay is 1500.01 ps, longer than the 1500.00 ps the path has to settle}

test path-3.9 {a delay just inside the time to settle passes} -body {
    format %.6g [dict get [snmdl::path::spice_figures [string map {"path: rise = 4.66349E-10" \
        "path: rise = 1.49999E-09"} [case spice_good.out]]] rise]
} -result 1.49999e-09

test path-3.10 {ngspice stage delays are read by stage and Q edge} -body {
    picoseconds [spice_stages [case spice_good.out]]
} -result {ff0 {rise 189.6360 fall 209.4710} x1 {rise 52.1417 fall 61.7617} x2 {rise 48.8154 fall 90.0545} x3 {rise 70.7514 fall 55.2180} x4 {rise 37.5203 fall 70.3949} x5 {rise 67.4845 fall 50.8258}}

test path-3.11 {a missing stage line fails} -body {
    fails {spice_stages [case spice_stage_missing.out]}
} -result {figure x2_fall was not printed}

test path-3.12 {a stage delay with a unit stuck on fails} -body {
    fails {spice_stages [case spice_stage_garbled.out]}
} -result {figure x3_rise is not a number: '7.07514E-11 s'}

test path-3.13 {stages that do not add up to the path delay fail} -body {
    set delays [snmdl::path::spice_figures [case spice_good.out]]
    fails {snmdl::path::spice_stages [case spice_good.out] [dict replace $delays rise 467e-12]}
} -result {ngspice: stages on Q rise add up to 466.35 ps, the path takes 467.00 ps}

test path-3.14 {a negative stage delay fails} -body {
    fails {spice_stages [string map {"x1_fall = 6" "x1_fall = -6"} [case spice_good.out]]}
} -result {ngspice: x1 delay on Q fall is -6.17617e-11 s, not positive}

# netlists
test path-4.1 {every open-drain net lands on exactly one injected input} -body {
    set nets [net_kinds [snmdl::path::verilog]]
    set drained {}
    set counts {}
    dict for {net pins} $nets {
        if {[kind_count $nets $net drain]} {
            lappend drained $net
            lappend counts [kind_count $nets $net drain]/[kind_count $nets $net injected]
        }
    }
    list [llength $drained] [lsort -unique $counts]
} -result {17 1/1}

test path-4.2 {the flip-flop drives one injected input, and the other listens on the exit net} -body {
    set nets [net_kinds [snmdl::path::verilog]]
    list [dict get $nets q] [dict get $nets n5]
} -result {{cmos ff0/Q injected x1/A} {drain x5/Y injected xe/A listen ff1/D}}

test path-4.3 {only the exit net's receiver has its drain open} -body {
    set instances [instances [snmdl::path::verilog]]
    set open {}
    foreach net [snmdl::path::loaded] {
        foreach instance $instances {
            lassign $instance cell name pins
            if {[dict exists $pins A] && [dict get $pins A] eq $net && $cell eq "pn_inv1" \
                    && ![dict exists $pins Y]} {
                lappend open $net
            }
        }
    }
    set open
} -result n5

test path-4.4 {each side receiver's drain lands on one more pn_inv1 input, with no wire} -body {
    set instances [instances [snmdl::path::verilog]]
    set found {}
    foreach instance $instances {
        lassign $instance cell name pins
        if {![string match xr* $name]} {
            continue
        }
        set drain [dict get $pins Y]
        set inputs {}
        foreach other $instances {
            lassign $other other_cell other_name other_pins
            if {[dict exists $other_pins A] && [dict get $other_pins A] eq $drain} {
                lappend inputs "$other_cell $other_name"
            }
        }
        lappend found [list $name $inputs [expr {$drain in [snmdl::path::loaded]}]]
    }
    set found
} -result {{xr1_1 {{pn_inv1 xl1_1}} 0} {xr1_2 {{pn_inv1 xl1_2}} 0} {xr1_3 {{pn_inv1 xl1_3}} 0} {xr2_1 {{pn_inv1 xl2_1}} 0} {xr2_2 {{pn_inv1 xl2_2}} 0} {xr2_3 {{pn_inv1 xl2_3}} 0}}

test path-4.5 {one inj_bias, and every MDL instance on its VBP} -body {
    set instances [instances [snmdl::path::verilog]]
    set cells {}
    set vbps {}
    foreach instance $instances {
        lassign $instance cell name pins
        dict incr cells $cell
        if {[string match pn_* $cell]} {
            lappend vbps [dict get $pins VBP]
        }
    }
    list [lsort -stride 2 $cells] [lsort -unique $vbps]
} -result {{inj_bias 1 pn_aoi22 1 pn_inv1 15 pn_inv4 2 sg13g2_dfrbp_1 2} vbp}

test path-4.6 {in the deck every loaded net has one drain, one receiver and its wire} -body {
    set deck [snmdl::path::deck tt [file join $cases good] 2e-15]
    set pins {}
    set wires {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {[string match x* [lindex $words 0]] && [dict exists $snmdl::path::ports $cell]} {
            foreach port [dict get $snmdl::path::ports $cell] node [lrange $words 1 end-1] {
                lappend pins $node,$port
            }
        }
        if {[regexp {^cw_\S+ (\S+) 0 (\S+)$} $line -> net value]} {
            lappend wires $net=$value
        }
    }
    set counts {}
    set expected {}
    foreach net [snmdl::path::loaded] {
        lappend counts [llength [lsearch -all -regexp $pins "^$net,(Y\\d?|Q)\$"]] \
            [llength [lsearch -all -regexp $pins "^$net,A\$"]]
        lappend expected $net=2e-15
    }
    list [lsort -unique $counts] [expr {[lsort $wires] eq [lsort $expected]}] \
        [lsort -unique [lmap pin [lsearch -all -inline $pins *,VBP] {lindex [split $pin ,] 0}]]
} -result {1 1 vbp}

test path-4.7 {the deck has the fixed settings, the sources and the bias} -body {
    set lines [split [snmdl::path::deck ss [file join $cases good] 8e-15] \n]
    list [lsearch -inline -all $lines {.option m*}] [lsearch -inline -all $lines tran*] \
        [lsearch -inline -all $lines vclk*] [lsearch -inline -all $lines vdata*] \
        [lsearch -inline -all -regexp $lines {^v(rst_n|b_high|c_low|d_low) }] \
        [lsearch -inline -all $lines xbias*] [lsearch -inline -all $lines vdd*] [lindex $lines 0]
} -result [list {{.option method=gear reltol=1e-4}} {{tran 1p 7.6e-09 0 2p}} \
    {{vclk clk 0 pulse(0 1.08 1e-10 1.33333e-10 1.33333e-10 1.36667e-09 3e-09)}} \
    {{vdata data 0 pwl(0 0 2.35e-09 0 2.48333e-09 1.08 5.35e-09 1.08 5.48333e-09 0)}} \
    {{vrst_n rst_n 0 1.08} {vb_high b_high 0 1.08} {vc_low c_low 0 0} {vd_low d_low 0 0}} \
    {{xbias vbp vbn VDD 0 inj_bias}} {{vdd VDD 0 1.08}} \
    {* path bench: sg13g2_dfrbp_1 into an MDL chain, ss, wire 8 fF}]

test path-4.8 {an extracted netlist with its ports in another order fails} -body {
    fails {snmdl::path::check_ports [file join $cases swapped.spice] pn_inv4 {A VBP Y0 Y1 Y2 Y3 VDD VSS}}
} -match glob -result {*swapped.spice: pn_inv4 has ports 'A VBP Y1 Y0 Y2 Y3 VDD VSS', expected 'A VBP Y0 Y1 Y2 Y3 VDD VSS'}

test path-4.9 {a folder without the netlists fails} -body {
    fails {snmdl::path::deck tt [file join $cases nokit] 2e-15}
} -match glob -result {no netlist *nokit/inj_bias.spice}

test path-4.10 {a folder without the kit flip-flop's netlist fails} -setup {
    file mkdir [file join $out noflop]
    foreach cell {pn_inv1 pn_inv4 pn_aoi22 inj_bias} {
        file copy -force [file join $cases good $cell.spice] [file join $out noflop]
    }
} -body {
    fails {snmdl::path::deck tt [file join $out noflop] 2e-15}
} -match glob -result {no netlist *noflop/sg13g2_dfrbp_1.spice}

test path-4.11 {the STA script sets the clock, the held inputs and the wire on every loaded net} -body {
    set lines [split [snmdl::path::sta_script [snmdl::path::libs tt] 8e-15] \n]
    list [lsearch -inline -all $lines read_liberty*] [lsearch -inline -all $lines create_clock*] \
        [lsearch -inline -all $lines set_clock_transition*] [lsearch -inline -all $lines set_case*] \
        [lsearch -inline -all $lines set_load*]
} -result [list [list "read_liberty [snmdl::path::kit_lib tt]" "read_liberty [file join $root lib snmdl_tt.lib]"] \
    {{create_clock -name clk -period 3 [get_ports clk]}} {{set_clock_transition 0.08 [get_clocks clk]}} \
    {{set_case_analysis 1 [get_ports rst_n]} {set_case_analysis 1 [get_ports b_high]} {set_case_analysis 0 [get_ports c_low]} {set_case_analysis 0 [get_ports d_low]}} \
    {{set_load 0.008 [get_nets {q n1 s1_1 s1_2 s1_3 n2 s2_1 s2_2 s2_3 n3 n4 n5}]}}]

test path-4.12 {the STA script asks for two paths on each Q edge to the capturing flip-flop} -body {
    set lines [split [snmdl::path::sta_script [snmdl::path::libs ss] 2e-15] \n]
    list [lsearch -inline -all $lines report_checks*] [lsearch -inline -all $lines puts*]
} -result [list [list \
    {report_checks -path_delay max -rise_through ff0/Q -to ff1/D -group_path_count 2 -endpoint_path_count 2 -fields {slew cap} -digits 6} \
    {report_checks -path_delay max -fall_through ff0/Q -to ff1/D -group_path_count 2 -endpoint_path_count 2 -fields {slew cap} -digits 6}] \
    {{puts "path: rise = [get_property [get_pins ff1/D] arrival_max_fall]"} {puts "path: fall = [get_property [get_pins ff1/D] arrival_max_rise]"}}]

test path-4.13 {the deck times each stage from its input node to its output node on both Q edges} -body {
    set deck [snmdl::path::deck tt [file join $cases good] 2e-15]
    list [lsearch -inline -all [split $deck \n] {meas tran d_*}] \
        [llength [lsearch -all [split $deck \n] {echo "path: *}]]
} -result [list [list \
    {meas tran d_rise trig v(clk) val=0.6 rise=1 td=3.1e-09 targ v(n5) val=0.6 fall=1 td=3.1e-09} \
    {meas tran d_fall trig v(clk) val=0.6 rise=1 td=6.1e-09 targ v(n5) val=0.6 rise=1 td=6.1e-09} \
    {meas tran d_ff0_rise trig v(clk) val=0.6 rise=1 td=3.1e-09 targ v(q) val=0.6 rise=1 td=3.1e-09} \
    {meas tran d_x1_rise trig v(q) val=0.6 rise=1 td=3.1e-09 targ v(n1) val=0.6 fall=1 td=3.1e-09} \
    {meas tran d_x2_rise trig v(n1) val=0.6 fall=1 td=3.1e-09 targ v(n2) val=0.6 rise=1 td=3.1e-09} \
    {meas tran d_x3_rise trig v(n2) val=0.6 rise=1 td=3.1e-09 targ v(n3) val=0.6 fall=1 td=3.1e-09} \
    {meas tran d_x4_rise trig v(n3) val=0.6 fall=1 td=3.1e-09 targ v(n4) val=0.6 rise=1 td=3.1e-09} \
    {meas tran d_x5_rise trig v(n4) val=0.6 rise=1 td=3.1e-09 targ v(n5) val=0.6 fall=1 td=3.1e-09} \
    {meas tran d_ff0_fall trig v(clk) val=0.6 rise=1 td=6.1e-09 targ v(q) val=0.6 fall=1 td=6.1e-09} \
    {meas tran d_x1_fall trig v(q) val=0.6 fall=1 td=6.1e-09 targ v(n1) val=0.6 rise=1 td=6.1e-09} \
    {meas tran d_x2_fall trig v(n1) val=0.6 rise=1 td=6.1e-09 targ v(n2) val=0.6 fall=1 td=6.1e-09} \
    {meas tran d_x3_fall trig v(n2) val=0.6 fall=1 td=6.1e-09 targ v(n3) val=0.6 rise=1 td=6.1e-09} \
    {meas tran d_x4_fall trig v(n3) val=0.6 rise=1 td=6.1e-09 targ v(n4) val=0.6 fall=1 td=6.1e-09} \
    {meas tran d_x5_fall trig v(n4) val=0.6 fall=1 td=6.1e-09 targ v(n5) val=0.6 rise=1 td=6.1e-09}] 14]

test path-4.14 {the clock launches Q, and the MDL stages invert in turn} -body {
    lmap edge {rise fall} {
        lmap stage [dict keys $snmdl::path::arcs] {
            list $stage [snmdl::path::stage_edge $edge $stage] [snmdl::path::stage_output $edge $stage]
        }
    }
} -result {{{ff0 rise rise} {x1 rise fall} {x2 fall rise} {x3 rise fall} {x4 fall rise} {x5 rise fall}} {{ff0 rise fall} {x1 fall rise} {x2 rise fall} {x3 fall rise} {x4 rise fall} {x5 fall rise}}}

test path-4.15 {a stage that is not on the path fails} -body {
    fails {snmdl::path::arc xe}
} -result {no stage xe, expected one of: ff0 x1 x2 x3 x4 x5}

# Liberty
test path-5.1 {the kit's Liberty and ours of each corner are for its voltage and temperature} -body {
    foreach corner {tt ss} {
        foreach lib [snmdl::path::libs $corner] {
            snmdl::path::lib_corner $lib $corner
        }
    }
    lmap corner {tt ss} {lmap lib [snmdl::path::libs $corner] {file tail $lib}}
} -result {{sg13g2_stdcell_typ_1p20V_25C.lib snmdl_tt.lib} {sg13g2_stdcell_slow_1p08V_125C.lib snmdl_ss.lib}}

test path-5.2 {the tt Liberty taken for ss fails} -body {
    fails {snmdl::path::lib_corner [file join $root lib snmdl_tt.lib] ss}
} -match glob -result {*snmdl_tt.lib: nom_voltage is 1.2, corner ss has 1.08}

test path-5.3 {the kit's typical Liberty taken for ss fails} -body {
    fails {snmdl::path::lib_corner [snmdl::path::kit_lib tt] ss}
} -match glob -result {*sg13g2_stdcell_typ_1p20V_25C.lib: nom_voltage is 1.2, corner ss has 1.08}

test path-5.4 {a Liberty without a nominal voltage fails} -body {
    fails {snmdl::path::lib_corner [file join $cases nonom.lib] tt}
} -match glob -result {Liberty: 0 values of nom_voltage, expected one}

test path-5.5 {a Liberty that is not there fails} -body {
    fails {snmdl::path::lib_corner [file join $cases nokit.lib] tt}
} -match glob -result {no Liberty *nokit.lib}

test path-5.6 {a corner without a kit Liberty fails} -body {
    fails {snmdl::path::kit_lib nokit}
} -result {no kit Liberty for corner 'nokit', expected one of: tt ss}

test path-5.7 {OpenSTA reads the kit's Liberty and ours of each corner without a warning} -body {
    lmap corner {tt ss} {
        snmdl::path::read_libs [file join $out libs_$corner] [snmdl::path::libs $corner]
    }
} -result {2 2}

test path-5.8 {a Liberty that OpenSTA warns about fails} -body {
    fails {snmdl::path::read_libs [file join $out warn] [list [file join $cases warn.lib]]}
} -match glob -result {sta reported 'Warning *warn.lib line *'}

test path-5.9 {a Liberty that OpenSTA cannot find fails} -body {
    fails {snmdl::path::read_libs [file join $out nolib] [list [file join $cases nokit.lib]]}
} -match glob -result {sta failed in *: Error: cannot read file *nokit.lib.}

test path-5.10 {no OpenSTA on the path fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /usr/bin:/bin
} -body {
    fails {snmdl::path::read_libs [file join $out nosta] [list [file join $root lib snmdl_tt.lib]]}
} -cleanup {
    set ::env(PATH) $saved
} -match glob -result {sta failed in *: *sta*not found}

# short run on the extracted netlists
test path-6.1 {the command line wants two folders} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl bench path.tcl] 2>@1} message] $message
} -result {1 {usage: tclsh tcl/bench/path.tcl EXTRACTED_DIR RUN_DIR
child process exited abnormally}}

test path-6.2 {a run prints its command and commit, and a missing netlist fails it} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tcl bench path.tcl] \
        [file join $cases nokit] [file join $out nokit] 2>@1} message]
    set lines [split $message \n]
    list $code [lindex $lines 0] [regexp {^commit: [0-9a-f]{7,}\y} [lindex $lines 1]] \
        [string match "path: no netlist *nokit/inj_bias.spice" [lindex $lines end-1]]
} -result [list 1 "command: tclsh tcl/bench/path.tcl [file join $cases nokit] [file join $out nokit]" 1 1]

foreach {number corner} {3 tt 4 ss} {
    test path-6.$number "the $corner path at 2 fF agrees within the limit on both Q edges" -body {
        lassign [short $corner] rows exits
        list [lmap row $rows {
            format "%s %.4f" [dict get $row edge] [expr {[dict get $row sta] / [dict get $row spice]}]
        }] [llength [snmdl::path::misses $rows]] [dict keys [dict get $exits $corner]]
    } -match glob -result {{{rise *} {fall *}} 0 {ff1/D xe/A}}
}

# Single stages miss where Liberty's straight ramp and linear load stand
# in for an MDL node, and on the kit flip-flop's rising Q. These stay in
# as listed misses.
foreach {number corner} {5 tt 6 ss} {
    test path-6.$number "every $corner stage at 2 fF agrees within the limit" -body {
        lassign [short $corner] rows exits stage_rows
        list [llength $stage_rows] [lmap row [snmdl::path::misses $stage_rows] {
            format "%s %s %.4f" [dict get $row stage] [dict get $row edge] \
                [expr {[dict get $row sta] / [dict get $row spice]}]
        }]
    } -result {12 {}}
}

cleanupTests
