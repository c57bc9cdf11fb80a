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
    dict create corner tt wire 2e-15 edge $edge stage $stage sta [expr {$ratio * 100e-12}] spice 100e-12
}

# STA stage delays, against the arrivals that sta_good.out prints
proc sta_stages {text} {
    lassign [snmdl::path::sta_figures [case sta_good.out] 2e-15] arrivals
    snmdl::path::sta_stages $text $arrivals
}

# ngspice stage delays of a case, against the path delays of spice_stages.out
proc spice_stages {text} {
    snmdl::path::spice_stages $text [snmdl::path::spice_figures [case spice_stages.out]]
}

# a delay table in ps, by stage and input edge
proc picoseconds {delays} {
    dict map {stage edges} $delays {
        dict map {edge value} $edges {format %.4f [expr {$value * 1e12}]}
    }
}

# The short run of a corner at 2 fF on freshly extracted netlists, each
# corner compared once for all the tests that look at it
proc short {corner} {
    global root out
    if {![info exists ::extracted]} {
        exec signoff extract [file join $root signoff snmdl.toml] pn_inv4 inj_bias -j 1 \
            --to [file join $out extracted] --out [file join $out signoff]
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

test path-1.9 {the report gives the table, the worst row and a failing code} -body {
    snmdl::path::report [list [row 0.95 rise] [row 1.101 fall]] {tt 5.8e-15}
} -output [join [list "| corner | W (fF) | input edge | STA (ps) | ngspice (ps) | ratio |" \
    "|---|---|---|---|---|---|" "| tt | 2 | rise | 95.0 | 100.0 | 0.950 |" \
    "| tt | 2 | fall | 110.1 | 100.0 | 1.101 |" "" \
    "tt: load index of each net is W plus 5.800 fF of pin A" \
    "worst: tt, W 2 fF, input fall, ratio 1.101" "path: 1 of 2 off by more than 10%" ""] \n] -result 1

test path-1.10 {a report within the limit passes} -body {
    snmdl::path::report [list [row 0.95 rise] [row 1.099 fall]] {tt 5.8e-15}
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

test path-1.12 {the stage report gives the table, the worst stage and the misses} -body {
    snmdl::path::stage_report [list [stage_row 0.983 x1 rise] [stage_row 0.826 x2 rise] \
        [stage_row 1.184 x3 fall]]
} -output [join [list "| corner | W (fF) | input edge | stage | STA (ps) | ngspice (ps) | ratio |" \
    "|---|---|---|---|---|---|---|" "| tt | 2 | rise | x1 | 98.3 | 100.0 | 0.983 |" \
    "| tt | 2 | rise | x2 | 82.6 | 100.0 | 0.826 |" "| tt | 2 | fall | x3 | 118.4 | 100.0 | 1.184 |" "" \
    "worst stage: tt, W 2 fF, x3, input fall, ratio 1.184" \
    "stages: 2 of 3 off by more than 10%, not counted in the exit code" ""] \n] -result {}

# STA reader
test path-2.1 {STA arrivals and the receiver pin are read} -body {
    lassign [snmdl::path::sta_figures [case sta_good.out] 2e-15] arrivals pin
    list [format %.4g [dict get $arrivals rise]] [format %.4g [dict get $arrivals fall]] [format %.4g $pin]
} -result {2.054e-10 1.859e-10 5.819e-15}

test path-2.2 {a missing arrival line fails} -body {
    fails {snmdl::path::sta_figures [case sta_missing.out] 2e-15}
} -result {figure fall_max was not printed}

test path-2.3 {an arrival with a unit stuck on fails} -body {
    fails {snmdl::path::sta_figures [case sta_garbled.out] 2e-15}
} -result {figure rise_max is not a number: '0.205449ns'}

test path-2.4 {an infinite arrival fails} -body {
    fails {snmdl::path::sta_figures [case sta_inf.out] 2e-15}
} -result {figure rise_max is not a number: 'INF'}

test path-2.5 {a warning line fails} -body {
    fails {snmdl::path::sta_figures [case sta_warning.out] 2e-15}
} -match glob -result {sta reported 'Warning 1140: *'}

test path-2.6 {a time unit other than ns fails} -body {
    fails {snmdl::path::sta_figures [case sta_units.out] 2e-15}
} -result {sta: time unit is not 1ns alone (1ps)}

test path-2.7 {min and max arrivals that differ fail} -body {
    fails {snmdl::path::sta_figures [case sta_minmax.out] 2e-15}
} -result {sta: input fall has arrivals 0.171002 to 0.185931 ns, expected one path}

test path-2.8 {a wire other than the one asked for fails} -body {
    fails {snmdl::path::sta_figures [case sta_good.out] 8e-15}
} -result {sta: wire on n3 is 2 fF, not 8 fF}

test path-2.9 {no net report fails} -body {
    fails {snmdl::path::sta_figures [case sta_nonet.out] 2e-15}
} -result {sta: no single 'Pin capacitance' line for n3}

test path-2.10 {empty output fails} -body {
    fails {snmdl::path::sta_figures "" 2e-15}
} -result {sta: time unit is not 1ns alone ()}

test path-2.11 {STA stage delays are read by stage and the edge at its input} -body {
    picoseconds [sta_stages [case sta_good.out]]
} -result {x1 {rise 66.8720 fall 47.8810} x2 {fall 57.9330 rise 82.4450} x3 {rise 80.6430 fall 55.6050}}

test path-2.12 {a missing stage line fails} -body {
    fails {sta_stages [case sta_stage_missing.out]}
} -result {sta: a path report has 0 points for x2/Y0, expected one}

test path-2.13 {a stage delay with a unit stuck on fails} -body {
    fails {sta_stages [case sta_stage_garbled.out]}
} -result {sta: garbled path point for x3/Y0: '0.007819    0.049478    0.080643ns    0.205449 v x3/Y0 (pn_inv4)'}

test path-2.14 {a stage whose output follows its input fails} -body {
    fails {sta_stages [string map {"^ x2/Y0" "v x2/Y0"} [case sta_good.out]]}
} -result {sta: x2/Y0 falls after its input falls on input rise}

test path-2.15 {one input edge reported twice fails} -body {
    fails {sta_stages [string map {"v a (in)" "^ a (in)"} [case sta_good.out]]}
} -result {sta: input rise reported twice}

test path-2.16 {path points with their columns in another order fail} -body {
    fails {sta_stages [string map {"Cap        Slew" "Slew        Cap"} [case sta_good.out]]}
} -result {sta: path report header is 'Slew        Cap       Delay        Time   Description', not Cap, Slew, Delay, Time, Description}

test path-2.17 {stages that do not add up to the arrival fail} -body {
    lassign [snmdl::path::sta_figures [case sta_good.out] 2e-15] arrivals
    fails {snmdl::path::sta_stages [case sta_good.out] [dict replace $arrivals fall 0.19e-9]}
} -result {sta: stages on input fall add up to 0.185931 ns, the path arrives at 0.190000 ns}

test path-2.18 {output without path reports fails} -body {
    fails {sta_stages ""}
} -result {sta: no path report for input rise}

# ngspice reader
test path-3.1 {ngspice delays are read from the prefixed lines} -body {
    snmdl::path::spice_figures [case spice_good.out]
} -result {rise 2.19807e-10 fall 1.98579e-10}

test path-3.2 {the measure's own lines are not taken for the figures} -body {
    fails {snmdl::path::spice_figures [case spice_missing.out]}
} -result {figure rise was not printed}

test path-3.3 {a delay with a unit stuck on fails} -body {
    fails {snmdl::path::spice_figures [case spice_garbled.out]}
} -result {figure fall is not a number: '1.98579E-10 s'}

test path-3.4 {a negative delay fails} -body {
    fails {snmdl::path::spice_figures [case spice_negative.out]}
} -result {ngspice: input rise delay is -4.1e-12 s, not positive}

test path-3.5 {a delay printed twice fails} -body {
    fails {snmdl::path::spice_figures [case spice_doubled.out]}
} -result {figure rise printed twice}

test path-3.6 {no output fails} -body {
    fails {snmdl::path::spice_figures ""}
} -result {figure rise was not printed}

test path-3.7 {ngspice stage delays are read by stage and the edge at its input} -body {
    picoseconds [spice_stages [case spice_stages.out]]
} -result {x1 {rise 67.9995 fall 51.7673} x2 {fall 56.7517 rise 99.8476} x3 {rise 95.0560 fall 46.9639}}

test path-3.8 {a missing stage line fails} -body {
    fails {spice_stages [case spice_stage_missing.out]}
} -result {figure x2_fall was not printed}

test path-3.9 {a stage delay with a unit stuck on fails} -body {
    fails {spice_stages [case spice_stage_garbled.out]}
} -result {figure x3_rise is not a number: '9.5056E-11 s'}

test path-3.10 {stages that do not add up to the path delay fail} -body {
    set delays [snmdl::path::spice_figures [case spice_stages.out]]
    fails {snmdl::path::spice_stages [case spice_stages.out] [dict replace $delays rise 220e-12]}
} -result {ngspice: stages on input rise add up to 219.81 ps, the path takes 220.00 ps}

test path-3.11 {a negative stage delay fails} -body {
    fails {spice_stages [string map {"x1_fall = 5" "x1_fall = -5"} [case spice_stages.out]]}
} -result {ngspice: x1 delay on input fall is -5.17673e-11 s, not positive}

# netlists
test path-4.1 {in Verilog every loaded net has one drain and one receiver} -body {
    set text [snmdl::path::verilog]
    set counts {}
    foreach net [snmdl::path::loaded] {
        lappend counts [regexp -all "\\.Y\\d\\($net\\)" $text] [regexp -all "\\.A\\($net\\)" $text]
    }
    list [llength [snmdl::path::loaded]] [lsort -unique $counts] \
        [regexp -all -line {^\s+pn_inv4 } $text] [regexp -all -line {^\s+inj_bias } $text] \
        [regexp -all {\.VBP\(vbp\)} $text] [regexp -all {\.A\(a\)} $text]
} -result {12 1 13 1 14 1}

test path-4.2 {in the deck every loaded net has one drain, one receiver and its wire} -body {
    set deck [snmdl::path::deck tt [file join $cases good] 2e-15]
    set pins {}
    set vbps {}
    set wires {}
    foreach line [split $deck \n] {
        if {[string match {x* pn_inv4} $line]} {
            lassign $line name input vbp y0 y1 y2 y3
            lappend pins $input,A $y0,Y $y1,Y $y2,Y $y3,Y
            lappend vbps $vbp
        }
        if {[regexp {^cw_\S+ (\S+) 0 (\S+)$} $line -> net value]} {
            lappend wires $net=$value
        }
    }
    set counts {}
    set expected {}
    foreach net [snmdl::path::loaded] {
        lappend counts [llength [lsearch -all $pins $net,A]] [llength [lsearch -all $pins $net,Y]]
        lappend expected $net=2e-15
    }
    list [lsort -unique $counts] [llength $vbps] [lsort -unique $vbps] \
        [expr {[lsort $wires] eq [lsort $expected]}]
} -result {1 13 VBP 1}

test path-4.3 {the deck has the fixed settings, the ramp and the bias} -body {
    set lines [split [snmdl::path::deck ss [file join $cases good] 8e-15] \n]
    list [lsearch -inline -all $lines {.option m*}] [lsearch -inline -all $lines tran*] \
        [lsearch -inline -all $lines vin*] [lsearch -inline -all $lines xbias*] \
        [lsearch -inline -all $lines vdd*] [lindex $lines 0]
} -result [list {{.option method=gear reltol=1e-4}} {{tran 1p 4.36667e-09 0 2p}} \
    {{vin a 0 pwl(0 0 1e-10 0 2.33333e-10 1.08 2.23333e-09 1.08 2.36667e-09 0)}} \
    {{xbias VBP VBN VDD 0 inj_bias}} {{vdd VDD 0 1.08}} {* path bench: pn_inv4 chain, ss, wire 8 fF}]

test path-4.4 {an extracted netlist with its ports in another order fails} -body {
    fails {snmdl::path::check_ports [file join $cases swapped.spice] pn_inv4 {A VBP Y0 Y1 Y2 Y3 VDD VSS}}
} -match glob -result {*swapped.spice: pn_inv4 has ports 'A VBP Y1 Y0 Y2 Y3 VDD VSS', expected 'A VBP Y0 Y1 Y2 Y3 VDD VSS'}

test path-4.5 {a folder without the netlists fails} -body {
    fails {snmdl::path::deck tt [file join $cases nokit] 2e-15}
} -match glob -result {no netlist *nokit/pn_inv4.spice}

test path-4.6 {the STA script sets the slew, and the wire on every loaded net} -body {
    set lines [split [snmdl::path::sta_script [file join $root lib snmdl_tt.lib] 8e-15] \n]
    list [lsearch -inline -all $lines set_input_transition*] [lsearch -inline -all $lines set_load*]
} -result {{{set_input_transition 0.08 [get_ports a]}} {{set_load 0.008 [get_nets {n1 s1_1 s1_2 s1_3 n2 s2_1 s2_2 s2_3 n3 s3_1 s3_2 s3_3}]}}}

test path-4.7 {the deck times each stage from its input node to its Y0 on both edges} -body {
    set deck [snmdl::path::deck tt [file join $cases good] 2e-15]
    list [lsearch -inline -all [split $deck \n] {meas tran d_x*}] \
        [llength [lsearch -all [split $deck \n] {echo "path: x*}]]
} -result [list [list \
    {meas tran d_x1_rise trig v(a) val=0.6 rise=1 td=1e-10 targ v(n1) val=0.6 fall=1 td=1e-10} \
    {meas tran d_x2_fall trig v(n1) val=0.6 fall=1 td=1e-10 targ v(n2) val=0.6 rise=1 td=1e-10} \
    {meas tran d_x3_rise trig v(n2) val=0.6 rise=1 td=1e-10 targ v(n3) val=0.6 fall=1 td=1e-10} \
    {meas tran d_x1_fall trig v(a) val=0.6 fall=1 td=2.23333e-09 targ v(n1) val=0.6 rise=1 td=2.23333e-09} \
    {meas tran d_x2_rise trig v(n1) val=0.6 rise=1 td=2.23333e-09 targ v(n2) val=0.6 fall=1 td=2.23333e-09} \
    {meas tran d_x3_fall trig v(n2) val=0.6 fall=1 td=2.23333e-09 targ v(n3) val=0.6 rise=1 td=2.23333e-09}] 6]

# Liberty
test path-5.1 {the Liberty of each corner is for its voltage and temperature} -body {
    snmdl::path::lib_corner [file join $root lib snmdl_tt.lib] tt
    snmdl::path::lib_corner [file join $root lib snmdl_ss.lib] ss
} -result {}

test path-5.2 {the tt Liberty taken for ss fails} -body {
    fails {snmdl::path::lib_corner [file join $root lib snmdl_tt.lib] ss}
} -match glob -result {*snmdl_tt.lib: nom_voltage is 1.2, corner ss has 1.08}

test path-5.3 {a Liberty without a nominal voltage fails} -body {
    fails {snmdl::path::lib_corner [file join $cases nonom.lib] tt}
} -match glob -result {Liberty: 0 values of nom_voltage, expected one}

test path-5.4 {OpenSTA reads the kit's typical Liberty and both of ours without a warning} -body {
    snmdl::path::read_libs [file join $out libs] [list [snmdl::path::kit_lib] \
        [file join $root lib snmdl_tt.lib] [file join $root lib snmdl_ss.lib]]
} -result 3

test path-5.5 {a Liberty that OpenSTA warns about fails} -body {
    fails {snmdl::path::read_libs [file join $out warn] [list [file join $cases warn.lib]]}
} -match glob -result {sta reported 'Warning *warn.lib line *'}

test path-5.6 {a Liberty that is not there fails} -body {
    fails {snmdl::path::read_libs [file join $out nolib] [list [file join $cases nokit.lib]]}
} -match glob -result {sta failed in *: Error: cannot read file *nokit.lib.}

test path-5.7 {no OpenSTA on the path fails} -setup {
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
        [string match "path: no netlist *nokit/pn_inv4.spice" [lindex $lines end-1]]
} -result [list 1 "command: tclsh tcl/bench/path.tcl [file join $cases nokit] [file join $out nokit]" 1 1]

test path-6.3 {tt at 2 fF agrees within the limit} -body {
    lassign [short tt] rows pins
    list [lmap row $rows {dict get $row edge}] [llength [snmdl::path::misses $rows]] [dict keys $pins]
} -result {{rise fall} 0 tt}

# Liberty takes the 20% to 80% time of a rising MDL node for a straight
# ramp, while the node is fast below 50% and slow above it. These stages
# miss today and stay in as listed misses.
foreach {number corner} {4 tt 5 ss} {
    test path-6.$number "every $corner stage at 2 fF agrees within the limit" -body {
        lassign [short $corner] rows pins stage_rows
        list [llength $stage_rows] [lmap row [snmdl::path::misses $stage_rows] {
            format "%s %s %.3f" [dict get $row stage] [dict get $row edge] \
                [expr {[dict get $row sta] / [dict get $row spice]}]
        }]
    } -result {6 {}}
}

cleanupTests
