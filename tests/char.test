# snmdl::char: fixture, grid, side states, deck readers and the job pool
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root tcl char char.tcl]
source [file join $root tcl char recheck.tcl]
set out [file join $root build test char]
file delete -force $out
file mkdir $out

proc near {a b {rel 1e-9}} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# descriptions from the library's views
test char-0.1 "nn_buf: VBN held at ground to turn its injector off, pn_inv1 A as its receiver" -body {
    dict get $snmdl::char::cells nn_buf
} -result {inputs A outputs {Y0 Y1} functions {Y0 !A Y1 !A} bias {VBN 0} supplies {VDD vdd VSS 0} kind nout receiver {pn_inv1 A}}

test char-0.3 "np_oai22: a PMOS open drain with nn_buf A as its receiver" -body {
    set description [dict get $snmdl::char::cells np_oai22]
    list [dict get $description kind] [dict get $description receiver] [dict get $description bias]
} -result {pout {nn_buf A} {VBN 0}}

test char-0.2 "inj_bias has no arcs: its two outputs and its supplies" -body {
    set snmdl::char::placed
} -result {inj_bias {outputs {VBP VBN} supplies {VDD vdd VSS 0}}}

# A family of the test's own whose ports and functions each case sets
namespace eval snmdl::fake {}
proc snmdl::fake::cell_defaults {} {return {name fake}}
proc snmdl::fake::cell_check {params} {}
proc snmdl::fake::cell_name {params} {dict get $params name}
proc snmdl::fake::cell_views {params} {return $::fake_views}

proc fake_descriptions {ports functions} {
    set ::fake_views [dict create ports $ports functions $functions weakest {}]
    set families $snmdl::library::families
    set cells $snmdl::library::cells
    dict set snmdl::library::families fake {file fake prefix cell}
    dict set snmdl::library::cells fake {family fake options {}}
    set code [catch {snmdl::char::descriptions} said]
    set snmdl::library::families $families
    set snmdl::library::cells $cells
    return -code $code $said
}

test char-0.3 "a bias port other than VBP or VBN has no off level" -body {
    fake_descriptions {A pin VBX bias Y nout VDD power VSS ground} {Y !A}
} -returnCodes error -result "fake: no off level for the bias port VBX"

test char-0.4 "open drains of both kinds in one cell are refused" -body {
    fake_descriptions {A pin VBP bias Y nout Z pout VDD power VSS ground} {Y !A Z !A}
} -returnCodes error -result "fake: open drains of both kinds (nout pout)"

test char-0.5 "a PMOS open drain lands on nn_buf A" -body {
    dict get [lindex [fake_descriptions {A nin VBN bias Y pout VDD power VSS ground} {Y !A}] 0] fake receiver
} -result {nn_buf A}

# SPICE numbers
test char-1.1 "scale letters are read" -body {
    list [snmdl::char::value 5.8f] [snmdl::char::value 1meg] [snmdl::char::value -0.9F]
} -result {5.8e-15 1000000.0 -9e-16}

test char-1.2 "a garbled number fails" -body {
    snmdl::char::value 5.8ff
} -returnCodes error -result "'5.8ff' is not a SPICE number"

# fixtures from the sign-off configuration
test char-2.1 "the fixture lines of a cell are read" -body {
    llength [split [snmdl::char::fixture [file join $cases fixture.toml] pn_inv4] \n]
} -result 3

test char-2.2 "a cell entry without a fixture fails" -body {
    snmdl::char::fixture [file join $cases fixture.toml] bare
} -returnCodes error -match glob -result "*the \\\[\\\[cell\\\]\\\] entry of bare has no fixture"

test char-2.3 "a negative capacitor in the fixture fails" -body {
    snmdl::char::no_negative [snmdl::char::fixture [file join $cases fixture.toml] shifted]
} -returnCodes error -result "the fixture holds a negative capacitor: cfx0 Y0 0 -1.5f"

test char-2.4 "a cell with no description fails" -body {
    snmdl::char::describe nokit_inv
} -returnCodes error -match glob -result "snmdl::char has no description of cell 'nokit_inv'*"

# load index
test char-3.1 "the grid runs from the receiver to 20 fF" -body {
    set loads [snmdl::char::loads 5.8e-15]
    list [llength $loads] [near [lindex $loads 0] 5.8e-15] [near [lindex $loads end] 20e-15]
} -result {5 1 1}

test char-3.2 "the grid rises at every step" -body {
    set loads [snmdl::char::loads 5.8e-15]
    set rising 1
    foreach a [lrange $loads 0 end-1] b [lrange $loads 1 end] {
        if {$b <= $a} {set rising 0}
    }
    set rising
} -result 1

test char-3.3 "a receiver just under half the heaviest load is taken" -body {
    llength [snmdl::char::loads 9.99e-15]
} -result 5

test char-3.4 "a receiver of half the heaviest load fails" -body {
    snmdl::char::loads 10e-15
} -returnCodes error -match glob -result "the lightest load 1e-14 F leaves no room*"

test char-3.5 "a receiver of no capacitance fails" -body {
    snmdl::char::loads 0.0
} -returnCodes error -match glob -result "the lightest load must be above zero*"

test char-3.6 "a load at the receiver's capacitance adds nothing" -body {
    snmdl::char::capacitor {shift 5.8e-15} 5.8e-15
} -result 0.0

test char-3.7 "a load just below the receiver's capacitance fails" -body {
    snmdl::char::capacitor {shift 5.8e-15} 5.79e-15
} -returnCodes error -result "load 5.79 fF is below the receiver's 5.8 fF, which no net carries"

test char-3.8 "a heavier load adds the difference" -body {
    near [snmdl::char::capacitor {shift 5.8e-15} 20e-15] 14.2e-15
} -result 1

# functions and side states
set aoi {inputs {A B C D} outputs {Y} functions {Y {!(A&B | C&D)}}}

test char-4.1 "functions are evaluated" -body {
    list [snmdl::char::evaluate !A {A 1}] [snmdl::char::evaluate {!(A&B | C&D)} {A 1 B 1 C 0 D 0}] \
        [snmdl::char::evaluate {!(A&B | C&D)} {A 1 B 0 C 0 D 1}]
} -result {0 0 1}

test char-4.2 "a function naming an unknown pin fails" -body {
    snmdl::char::evaluate {!(A&E)} {A 1}
} -returnCodes error -result "function '!(A&E)' names E, which has no value"

test char-4.3 "a function with a character outside Liberty's fails" -body {
    snmdl::char::evaluate {A%B} {A 1 B 0}
} -returnCodes error -result "function 'A%B' holds a character snmdl::char does not read"

test char-4.4 "pn_inv4 A has one side state, negative" -body {
    snmdl::char::side_states [snmdl::char::describe pn_inv4] A Y0
} -result {{{} negative_unate}}

test char-4.5 "an AOI22 input moves its output in three side states" -body {
    lmap entry [snmdl::char::side_states $aoi A Y] {dict get [lindex $entry 0] B}
} -result {1 1 1}

# slowest side state
test char-5.1 "the slower state is picked, slower last" -body {
    snmdl::char::slowest {{{B 1 C 0} 20e-12} {{B 1 C 1} 25e-12}}
} -result {B 1 C 1}

test char-5.2 "the slower state is picked, slower first" -body {
    snmdl::char::slowest {{{B 1 C 1} 25e-12} {{B 1 C 0} 20e-12}}
} -result {B 1 C 1}

test char-5.3 "a garbled delay fails, wherever it is" -body {
    list [catch {snmdl::char::slowest {{s 1e-11} {t none}}}] [catch {snmdl::char::slowest {{t none} {s 1e-11}}}]
} -result {1 1}

test char-5.4 "no states fails" -body {
    snmdl::char::slowest {}
} -returnCodes error -result "no side state was measured"

# figures that the decks echo
test char-6.1 "echoed figures are read, meas lines passed over" -body {
    snmdl::char::figures "d_y0_rise_r = 5.0e-11 targ= 1e-9\nsnmdl: d_y0_rise_r = 5.1E-11\n" d_y0_rise_r
} -result {d_y0_rise_r 5.1e-11}

test char-6.2 "a figure that a failed meas left empty fails" -body {
    snmdl::char::figures "snmdl: d_y0_rise_r = \n" d_y0_rise_r
} -returnCodes error -result "figure d_y0_rise_r has no value; its measurement failed"

test char-6.4 "a garbled echoed line fails" -body {
    snmdl::char::figures "snmdl: d_y0_rise_r 5e-11\n" d_y0_rise_r
} -returnCodes error -result "garbled figure line 'snmdl: d_y0_rise_r 5e-11'"

test char-6.3 "a missing figure fails" -body {
    snmdl::char::figures "snmdl: d_y0_rise_r = 5e-11\n" {d_y0_rise_r t_y0_rise_r}
} -returnCodes error -result "figure t_y0_rise_r was not printed"

# plans and decks on the stand-in netlists
set plan [snmdl::char::plan pn_inv4 tt $cases [snmdl::char::fixture [file join $cases fixture.toml] pn_inv4]]

test char-7.1 "the plan takes the netlist's port order and the fixture's cells" -body {
    list [dict get $plan ports] [lmap path [dict get $plan netlists] {file tail $path}]
} -result {{A VBP Y0 Y1 Y2 Y3 VDD VSS} {pn_inv4.spice inj_bias.spice}}

test char-7.2 "a netlist without the cell fails" -body {
    snmdl::char::plan pn_inv4 tt [file join $cases nokit] {}
} -returnCodes error -match glob -result "no netlist */nokit/pn_inv4.spice"

test char-7.3 "bias ports held off are cut from the fixture" -body {
    set lines [snmdl::char::circuit $plan VBP]
    list [lindex $lines 0] [lsearch -inline $lines vb_*]
} -result {{xdut A VBP_off Y0 Y1 Y2 Y3 VDD VSS pn_inv4} {vb_VBP VBP_off 0 pwl(0 {vdd} 1 {vdd})}}

test char-7.4 "a transient measures each switching output and every supply" -body {
    lassign [snmdl::char::transient [dict replace $plan shift 5.8e-15] vi_A A 0 10e-12 20e-15 r {Y0 negative_unate}] lines names
    list [llength $names] [lsearch -inline $lines "alter cl_Y0*"] [lsearch -inline $names d_*]
} -result {16 {alter cl_Y0 = 1.42e-14} d_y0_fall_r}

# grid tables from figures
# Delays differ by slew (10 ps a row), load (1 ps a column) and edge (the
# rise 100 ps later), and the supply gives three times the charge on the
# second edge, so a transposed table or a swapped edge shows
proc grid_figures {plan skip {delay 30e-12}} {
    set figures [dict create]
    set k 0
    foreach slew [dict get $plan slews] {
        set j 0
        foreach load [dict get $plan loads] {
            foreach dir {rise fall} offset {100e-12 0.0} {
                set key "y0_${dir}_g_${k}_$j"
                if {"$k $j" ne $skip} {
                    dict set figures d_$key [expr {$delay + $offset + $k * 10e-12 + $j * 1e-12}]
                    dict set figures t_$key [expr {40e-12 + $offset}]
                }
            }
            foreach edge {1 2} charge {-1e-15 -3e-15} {
                dict set figures q_vs_vdd_${edge}_g_${k}_$j $charge
                dict set figures i_vs_vdd_${edge}_g_${k}_$j 0.0
                dict set figures q_vs_vss_${edge}_g_${k}_$j 0.0
                dict set figures i_vs_vss_${edge}_g_${k}_$j 0.0
            }
            incr j
        }
        incr k
    }
    return $figures
}
set small [dict replace $plan slews {10e-12 30e-12} loads {6e-15 20e-15} shift 6e-15]

test char-8.1 "a grid is read into rows of slews and columns of loads" -body {
    set tables [snmdl::char::read_grid $small [grid_figures $small ""] {Y0 negative_unate}]
    lassign [dict get $tables {Y0 fall}] delay
    lmap row $delay {lmap value $row {format %.0f [expr {$value * 1e12}]}}
} -result {{30 31} {40 41}}

test char-8.4 "a negative output falls on the first edge and rises on the second" -body {
    set tables [snmdl::char::read_grid $small [grid_figures $small ""] {Y0 negative_unate}]
    lassign [dict get $tables {Y0 fall}] fall_delay - fall_energy
    lassign [dict get $tables {Y0 rise}] rise_delay - rise_energy
    list [format %.0f [expr {[lindex $rise_delay 0 0] * 1e12}]] \
        [format %.2g [lindex $fall_energy 0 0]] [format %.2g [lindex $rise_energy 0 0]]
} -result {130 1.2e-15 3.6e-15}

test char-8.2 "a grid point missing fails" -body {
    snmdl::char::read_grid $small [grid_figures $small "1 0"] {Y0 negative_unate}
} -returnCodes error -result "grid point 1 0 of Y0 rise was not measured"

test char-8.3 "an output that does not settle in its window fails" -body {
    snmdl::char::read_grid $small [grid_figures $small "" 2e-9] {Y0 negative_unate}
} -returnCodes error -match glob -result "Y0 rise at slew 10e-12, load 6e-15 does not settle*"

test char-8.5 "an output that settles just inside its window passes, one just past it fails" -body {
    # the rise at the lightest point: ramp / 2 + delay + 4 slews against a
    # window of ramp + 1.0 ns + 0.15 ns a fF
    set inside [catch {snmdl::char::read_grid $small [grid_figures $small "" 1248e-12] {Y0 negative_unate}}]
    set past [catch {snmdl::char::read_grid $small [grid_figures $small "" 1249e-12] {Y0 negative_unate}} said]
    list $inside $past $said
} -match glob -result {0 1 {Y0 rise at slew 10e-12, load 6e-15 does not settle*}}

proc with_kind {plan kind} {
    dict replace $plan description [dict replace [dict get $plan description] kind $kind]
}

test char-8.6 "the rise of a PMOS open drain leaves out its net's charge, its fall and an NMOS drain's keep theirs" -body {
    set vdd [dict get $small vdd]
    set pout [with_kind $small pout]
    set tables [snmdl::char::read_grid $pout [grid_figures $pout ""] {Y0 negative_unate}]
    set tables_n [snmdl::char::read_grid $small [grid_figures $small ""] {Y0 negative_unate}]
    set rise [lindex [dict get $tables {Y0 rise}] 2 0 1]
    set rise_n [lindex [dict get $tables_n {Y0 rise}] 2 0 1]
    set fall [lindex [dict get $tables {Y0 fall}] 2 0 1]
    set fall_n [lindex [dict get $tables_n {Y0 fall}] 2 0 1]
    list [format %.4g [expr {($rise_n - $rise) / (20e-15 * $vdd ** 2)}]] [expr {$fall == $fall_n}]
} -result {1 1}

test char-8.7 "the net energy follows the kind, and an unknown kind fails" -body {
    set vdd [dict get $small vdd]
    list [snmdl::char::net_energy $small 10e-15] \
        [format %.4g [expr {[snmdl::char::net_energy [with_kind $small pout] 10e-15] / $vdd ** 2}]] \
        [catch {snmdl::char::net_energy [with_kind $small nokit] 10e-15} said] $said
} -result {0.0 1e-14 1 {no open-drain kind 'nokit'}}

test char-8.8 "a plan without a kind fails" -body {
    snmdl::char::net_energy [dict replace $small description [dict remove [dict get $small description] kind]] 10e-15
} -returnCodes error -match glob -result {*kind*}

# the job pool
set good "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"snmdl: v = \$&v(a)\"\nquit\n.endc\n.end\n"
set bad "* bad\nv1 a 0 1\nx1 a 0 nokit_cell\n.control\nop\nquit\n.endc\n.end\n"

test char-9.1 "the pool runs every job in its own folder" -body {
    set printed [snmdl::char::pool [list [list one $out/one $good] [list two $out/two $good]] 2 ""]
    list [lsort [dict keys $printed]] [snmdl::char::figures [dict get $printed two] v] [file exists $out/one/run.out]
} -result {{one two} {v 1.0} 1}

test char-9.2 "a failed job fails the pool after the rest have run" -body {
    file delete -force $out/three
    set code [catch {snmdl::char::pool [list [list bad $out/bad $bad] [list three $out/three $good]] 1 ""} message]
    list $code [string match "1 of 2 ngspice jobs failed, first: bad: *" $message] [file exists $out/three/run.out]
} -result {1 1 1}

test char-9.3 "no workers fails" -body {
    snmdl::char::pool {} 0 ""
} -returnCodes error -result "workers must be a whole number from 1 to 64, not '0'"

test char-9.4 "a job given twice fails" -body {
    snmdl::char::pool [list [list one $out/one $good] [list one $out/two $good]] 2 ""
} -returnCodes error -result "job one is given twice"

# result files
test char-10.1 "a result file without its arcs fails" -body {
    set path $out/short.dict
    snmdl::spice::write $path "cell pn_inv4 corner tt vdd 1.2 temp 25 slews {} loads {} capacitance {} leakage {}\n"
    snmdl::char::read_result $path
} -returnCodes error -match glob -result "*short.dict has no arcs"

test char-10.2 "a garbled result file fails" -body {
    set path $out/garbled.dict
    snmdl::spice::write $path "cell pn_inv4 corner\n"
    snmdl::char::read_result $path
} -returnCodes error -match glob -result "*garbled.dict is not a result of snmdl::char"

# the recheck's bounds
test char-11.1 "a delay 4.9% off passes, 5.1% off fails" -body {
    list [snmdl::recheck::timing_ok 104.9e-12 100e-12] [snmdl::recheck::timing_ok 105.1e-12 100e-12] \
        [snmdl::recheck::timing_ok 94.9e-12 100e-12]
} -result {1 0 0}

test char-11.2 "a short delay may be off by 2 ps" -body {
    list [snmdl::recheck::timing_ok 21.9e-12 20e-12] [snmdl::recheck::timing_ok 22.1e-12 20e-12]
} -result {1 0}

test char-11.3 "a factor of 1.35 either way passes, past it fails" -body {
    list [snmdl::recheck::factor_ok 1.34 1.0 0] [snmdl::recheck::factor_ok 1.36 1.0 0] \
        [snmdl::recheck::factor_ok 1.0 1.34 0] [snmdl::recheck::factor_ok 1.0 1.36 0]
} -result {1 0 1 0}

test char-11.4 "energies of opposite sign fail outside the floor" -body {
    list [snmdl::recheck::factor_ok -0.2e-15 0.2e-15 0.05e-15] [snmdl::recheck::factor_ok -0.01e-15 0.02e-15 0.05e-15]
} -result {0 1}

test char-11.5 "the recheck takes the quickest slew at the heaviest load, and a point between" -body {
    lmap point [snmdl::recheck::points {{0.01 0.03 0.08} {0.006 0.008 0.01 0.014 0.02}}] {
        lmap value $point {format %.4g $value}
    }
} -result {{1e-11 2e-14} {4.899e-11 1.2e-14}}

test char-11.6 "a table too small to check between points fails" -body {
    snmdl::recheck::points {{0.01 0.03} {0.006 0.02}}
} -returnCodes error -match glob -result "a table needs at least 3 slews*"

# the recheck over side states: a delay against the slowest, a slew and
# an energy against the span
test char-11.7 "a delay must match the slowest side state, given in either order" -body {
    list [snmdl::recheck::timing_within delay 120e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within delay 100e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within delay 125.9e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within delay 126.1e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within delay 114.1e-12 {100e-12 120e-12}]
} -result {1 0 1 0 1}

test char-11.15 "the span is read whatever the order of the side states" -body {
    list [snmdl::recheck::timing_within delay 120e-12 {120e-12 100e-12}] \
        [snmdl::recheck::timing_within delay 100e-12 {120e-12 100e-12}] \
        [snmdl::recheck::timing_within slew 94.9e-12 {120e-12 100e-12}] \
        [snmdl::recheck::timing_within slew 126.1e-12 {120e-12 100e-12}] \
        [snmdl::recheck::energy_within 2.71e-15 {2.0e-15 1.0e-15}] \
        [snmdl::recheck::energy_within 0.75e-15 {2.0e-15 1.0e-15}]
} -result {1 0 0 0 0 1}

test char-11.8 "a slew may lie anywhere in the span, and 5% past either end" -body {
    list [snmdl::recheck::timing_within slew 110e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within slew 95.1e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within slew 94.9e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within slew 125.9e-12 {100e-12 120e-12}] \
        [snmdl::recheck::timing_within slew 126.1e-12 {100e-12 120e-12}]
} -result {1 1 0 1 0}

test char-11.9 "an energy may lie in the span or within the factor of either end" -body {
    list [snmdl::recheck::energy_within 1.5e-15 {1.0e-15 2.0e-15}] \
        [snmdl::recheck::energy_within 2.69e-15 {1.0e-15 2.0e-15}] \
        [snmdl::recheck::energy_within 2.71e-15 {1.0e-15 2.0e-15}] \
        [snmdl::recheck::energy_within 0.75e-15 {1.0e-15 2.0e-15}] \
        [snmdl::recheck::energy_within 0.73e-15 {1.0e-15 2.0e-15}]
} -result {1 1 0 1 0}

test char-11.10 "an AOI22 input is rechecked in its three side states, an inverter input in one" -body {
    list [llength [snmdl::recheck::states [snmdl::char::describe pn_aoi22] A]] \
        [snmdl::recheck::states [snmdl::char::describe pn_inv4] A]
} -result {3 {{}}}

# one output in two side states, listed in either order
set fast [dict create output Y sense negative_unate state {B 1 C 0 D 0} delay_rise 50e-12 delay_fall 40e-12 \
    slew_rise 90e-12 slew_fall 60e-12 energy 1.0e-15]
set slow [dict create output Y sense negative_unate state {B 1 C 1 D 0} delay_rise 60e-12 delay_fall 41e-12 \
    slew_rise 100e-12 slew_fall 62e-12 energy 1.1e-15]
set table_arc [dict create cell x pin Y related A sense negative_unate \
    cell_rise {{0.01 0.1} {0.001 0.01} {{0.060 0.060} {0.060 0.060}}} \
    cell_fall {{0.01 0.1} {0.001 0.01} {{0.041 0.041} {0.041 0.041}}} \
    rise_transition {{0.01 0.1} {0.001 0.01} {{0.095 0.095} {0.095 0.095}}} \
    fall_transition {{0.01 0.1} {0.001 0.01} {{0.061 0.061} {0.061 0.061}}}]
# The Liberty energy comes from a stand-in that gives 1.05 fJ while judge runs
proc judged {arc entries} {
    rename ::snmdl::recheck::energy_sum ::energy_sum_saved
    proc ::snmdl::recheck::energy_sum {args} {return 1.05e-15}
    set code [catch {snmdl::recheck::judge {} tt x A 10e-12 5e-15 [list $arc] $entries} items]
    rename ::snmdl::recheck::energy_sum {}
    rename ::energy_sum_saved ::snmdl::recheck::energy_sum
    if {$code} {
        return -code error $items
    }
    lmap item $items {lrange $item 0 1}
}

test char-11.11 "tables in the slowest side state pass, whichever state comes first" -body {
    list [judged $table_arc [list $fast $slow]] [string equal [judged $table_arc [list $fast $slow]] \
        [judged $table_arc [list $slow $fast]]]
} -result {{{x/tt/delay/A-Y/rise 1} {x/tt/slew/A-Y/rise 1} {x/tt/delay/A-Y/fall 1} {x/tt/slew/A-Y/fall 1} {x/tt/energy/A-Y 1}} 1}

test char-11.12 "a rise table taken in the quickest side state fails" -body {
    set quick [dict replace $table_arc cell_rise {{0.01 0.1} {0.001 0.01} {{0.050 0.050} {0.050 0.050}}}]
    lindex [judged $quick [list $slow $fast]] 0
} -result {x/tt/delay/A-Y/rise 0}

test char-11.16 "a slew table inside the span but taken in the quickest side state fails" -body {
    set quick [dict replace $table_arc rise_transition {{0.01 0.1} {0.001 0.01} {{0.091 0.091} {0.091 0.091}}}]
    lindex [judged $quick [list $slow $fast]] 1
} -result {x/tt/slew/A-Y/rise 0}

test char-11.17 "the slowest side state is found in either order" -body {
    list [dict get [snmdl::recheck::slowest_state [list $fast $slow] rise] state] \
        [dict get [snmdl::recheck::slowest_state [list $slow $fast] rise] state]
} -result {{B 1 C 1 D 0} {B 1 C 1 D 0}}

test char-11.13 "an arc of the wrong sense fails" -body {
    judged [dict replace $table_arc sense positive_unate] [list $fast $slow]
} -result {{x/tt/arc/A-Y 0}}

test char-11.14 "an output with no arc fails" -body {
    judged [dict replace $table_arc pin Z] [list $fast]
} -result {{x/tt/arc/A-Y 0}}

# input capacitance from the charge of the two edges
proc swing {first second {start 0}} {
    set figures [dict create q_vi_a_1_c $first i_vi_a_1_c 0.0 q_vi_a_2_c $second i_vi_a_2_c 0.0]
    snmdl::char::swing_capacitance $figures vi_a c 10e-12 6e-15 1.2 $start
}

test char-13.1 "charge given on the rise and taken back on the fall is a capacitance" -body {
    format %.4g [swing -1.2e-15 1.8e-15]
} -result 1.25e-15

test char-13.2 "charge against both edges fails" -body {
    swing 1.2e-15 -1.2e-15
} -returnCodes error -result "vi_a took 1.2e-15 C on its rising edge, against the sense of a capacitance"

test char-13.3 "charge of one sign on both edges fails" -body {
    swing -1.2e-15 -1.2e-15
} -returnCodes error -result "vi_a took -1.2e-15 C on its falling edge, against the sense of a capacitance"

test char-13.4 "a source that starts high falls first" -body {
    format %.4g [swing 1.2e-15 -1.2e-15 1]
} -result 1e-15

# the fixture receivers against the capacitance that the shift takes
test char-14.1 "a receiver 1.9% off either way passes, 2.1% off fails" -body {
    list [snmdl::recheck::receiver_ok 2.0380e-15 2e-15] [snmdl::recheck::receiver_ok 2.0420e-15 2e-15] \
        [snmdl::recheck::receiver_ok 1.9620e-15 2e-15] [snmdl::recheck::receiver_ok 1.9580e-15 2e-15]
} -result {1 0 1 0}

test char-14.2 "a shift of no capacitance fails" -body {
    snmdl::recheck::receiver_ok 2e-15 0.0
} -returnCodes error -result "the receiver's capacitance must be above zero, not 0.0"

set receiver_ports {A VBP Y VDD VSS}
set loaded "vfx VDDF 0 {vdd}\nxfb VBP VBN_F VDDF 0 inj_bias\nxl0 Y0 VBP l0 VDDF 0 pn_inv1\nxm0 l0 VBP m0 VDDF 0 pn_inv1\nxl1 Y1 VBP l1 VDDF 0 pn_inv1"

test char-14.3 "each output's receiver line, input and bias positions are found" -body {
    snmdl::recheck::receivers $loaded {Y0 Y1} {pn_inv1 A} $receiver_ports
} -result {Y0 {2 0 1} Y1 {4 0 1}}

test char-14.4 "an output with no receiver fails" -body {
    snmdl::recheck::receivers $loaded {Y0 Y2} {pn_inv1 A} $receiver_ports
} -returnCodes error -result "output Y2 lands on 0 fixture instances, expected one receiver"

test char-14.5 "an output on two instances fails" -body {
    snmdl::recheck::receivers "$loaded\nxl2 Y1 VBP l2 VDDF 0 pn_inv1" {Y0 Y1} {pn_inv1 A} $receiver_ports
} -returnCodes error -result "output Y1 lands on 2 fixture instances, expected one receiver"

test char-14.6 "an output tied to a capacitor in the fixture fails" -body {
    snmdl::recheck::receivers "$loaded\ncw Y1 0 1f" {Y0 Y1} {pn_inv1 A} $receiver_ports
} -returnCodes error -result "the fixture ties Y1 to something other than an instance: cw Y1 0 1f"

test char-14.7 "an output on another cell fails" -body {
    snmdl::recheck::receivers "xl0 Y0 VBP a b c d VDDF 0 pn_inv4" Y0 {pn_inv1 A} $receiver_ports
} -returnCodes error -result "output Y0 lands on 'xl0 Y0 VBP a b c d VDDF 0 pn_inv4', not on a pn_inv1"

test char-14.8 "an output on the receiver's bias port fails" -body {
    snmdl::recheck::receivers "xl0 l0 Y0 m0 VDDF 0 pn_inv1" Y0 {pn_inv1 A} $receiver_ports
} -returnCodes error -result "output Y0 lands on pn_inv1 xl0 at a port other than A alone"

test char-14.9 "a receiver line with a node too few fails" -body {
    snmdl::recheck::receivers "xl0 Y0 VBP VDDF 0 pn_inv1" Y0 {pn_inv1 A} $receiver_ports
} -returnCodes error -result "output Y0 lands on 'xl0 Y0 VBP VDDF 0 pn_inv1', not on a pn_inv1"

# each kind's receiver against the injected inputs of its kind
set lightest_lib [snmdl::liberty::read [file join $cases lightest.lib]]
proc lightest {receivers inputs} {
    lmap item [snmdl::recheck::lightest $::lightest_lib tt $receivers $inputs] {lrange $item 0 1}
}

test char-15.1 "a receiver no larger than every other input passes, in both orders" -body {
    list [lightest {nout {rcv A}} {nout {{rcv A} {big A} {small A}}}] \
        [lightest {nout {rcv A}} {nout {{small A} {big A} {rcv A}}}]
} -result {{{rcv/tt/lightest/A 1}} {{rcv/tt/lightest/A 1}}}

test char-15.2 "an input smaller than the receiver fails, wherever it stands" -body {
    list [lightest {nout {small A}} {nout {{rcv A} {small A} {tiny A} {big A}}}] \
        [lightest {nout {small A}} {nout {{big A} {tiny A} {small A} {rcv A}}}]
} -result {{{small/tt/lightest/A 0}} {{small/tt/lightest/A 0}}}

test char-15.3 "the smallest other input is named" -body {
    lindex [snmdl::recheck::lightest $lightest_lib tt {nout {small A}} {nout {{big A} {tiny A} {rcv A}}}] 0 2
} -result "small A receives nout drains with 2.39 fF, the smallest other such input is tiny A with 2.37 fF"

test char-15.4 "a receiver that is the only input of its kind passes" -body {
    lightest {pout {big A}} {pout {{big A}}}
} -result {{big/tt/lightest/A 1}}

test char-15.5 "an input without a capacitance fails" -body {
    lightest {nout {rcv A}} {nout {{rcv A} {bare A}}}
} -returnCodes error -result "Liberty: 0 values of capacitance, expected one"

test char-15.6 "a garbled capacitance fails" -body {
    lightest {nout {rcv A}} {nout {{rcv A} {garbled A}}}
} -returnCodes error -result "the capacitance of garbled A is not a positive number: '2.4ff'"

# The receivers of the pn_inv4 fixture on the netlists that make char
# extracted, against pn_inv1 A in the committed Liberty: loaded drains
# hold the receiver's capacitance, open drains leave its Miller charge out
proc held {corner config} {
    global root out
    set plan [snmdl::char::plan pn_inv4 $corner [file join $root build extracted] \
        [snmdl::char::fixture $config pn_inv4]]
    lassign [snmdl::recheck::receiver_deck $plan] deck names
    set text [snmdl::spice::run [file join $out receivers_${corner}_[file rootname [file tail $config]]] $deck]
    set shift [snmdl::recheck::pin_capacitance [snmdl::liberty::read [file join $root lib snmdl_$corner.lib]] pn_inv1 A]
    dict map {output farads} [snmdl::recheck::receiver_figures $plan [snmdl::char::figures $text $names]] {
        snmdl::recheck::receiver_ok $farads $shift
    }
}

test char-16.1 "the fixture's receivers hold the receiver's capacitance at tt and ss" -body {
    list [held tt [file join $root signoff snmdl.toml]] [held ss [file join $root signoff snmdl.toml]]
} -result {{Y0 1 Y1 1 Y2 1 Y3 1} {Y0 1 Y1 1 Y2 1 Y3 1}}

test char-16.2 "receivers with open drains hold less and fail" -body {
    held tt [file join $cases receivers.toml]
} -result {Y0 0 Y1 0 Y2 0 Y3 0}

# Static power of the cells without arcs (make recheck)
test char-17.1 "a stated static power within 5% of the fresh one passes, just past it fails, on both sides" -body {
    list [snmdl::recheck::leakage_ok 104.9e-6 100e-6] [snmdl::recheck::leakage_ok 105.1e-6 100e-6] \
        [snmdl::recheck::leakage_ok 95.1e-6 100e-6] [snmdl::recheck::leakage_ok 94.9e-6 100e-6]
} -result {1 0 1 0}

set leakage_lib [snmdl::liberty::read [file join $cases leakage.lib]]
test char-17.2 "a cell's own cell_leakage_power, in the library's unit" -body {
    near [snmdl::recheck::stated_leakage $leakage_lib own] 196.9e-6
} -result 1

test char-17.3 "a cell without one takes the library's default, 0 W, and fails against its static power" -body {
    set stated [snmdl::recheck::stated_leakage $leakage_lib none]
    list $stated [snmdl::recheck::leakage_ok $stated 196.9e-6]
} -result {0.0 0}

test char-17.4 "another unit" -body {
    near [snmdl::recheck::stated_leakage [snmdl::liberty::read [file join $cases leakage_nw.lib]] own] 196.9e-6
} -result 1

test char-17.5 "a garbled static power fails" -body {
    snmdl::recheck::stated_leakage $leakage_lib garbled
} -returnCodes error -result "the static power of garbled is not a number: '2e8pW'"

test char-17.6 "no static power and no default fails" -body {
    snmdl::recheck::stated_leakage [snmdl::liberty::read [file join $cases leakage_nw.lib]] none
} -returnCodes error -result "Liberty: 0 values of default_cell_leakage_power, expected one"

test char-17.7 "a unit that Liberty does not allow fails" -body {
    snmdl::recheck::stated_leakage [snmdl::liberty::read [file join $cases leakage_unit.lib]] own
} -returnCodes error -result "leakage_power_unit '1 picowatt' is not one of 1, 10 or 100 fW to W"

test char-17.8 "a cell missing from the library fails" -body {
    snmdl::recheck::stated_leakage $leakage_lib inj_bias
} -returnCodes error -result "Liberty: no cell (inj_bias)"

test char-17.9 "the static deck: power ports on the rail, ground ports returned through a source, outputs open" -body {
    set deck [snmdl::recheck::static_deck inj_bias tt [file join $cases inj_bias.spice] \
        [dict get $snmdl::char::placed inj_bias]]
    lmap line [split $deck \n] {
        if {![regexp {^(xdut|vrail|vret_\S+|let) } $line]} continue
        set line
    }
} -result {{xdut VBP VBN rail VSS inj_bias} {vrail rail 0 1.2} {vret_VSS VSS 0 0} {let static = 0 + 1.2 * i(vret_VSS)}}

test char-17.10 "a netlist without the cell's ground port fails" -body {
    snmdl::recheck::static_deck inj_bias ss [file join $cases no_ground.spice] [dict get $snmdl::char::placed inj_bias]
} -returnCodes error -match glob -result "*no_ground.spice: inj_bias has no port VSS"

test char-17.11 "a description without a ground port fails" -body {
    snmdl::recheck::static_deck inj_bias ss [file join $cases inj_bias.spice] {outputs {VBP VBN} supplies {VDD vdd}}
} -returnCodes error -result "inj_bias needs a power and a ground port for its static power, it has: VDD vdd"

# inj_bias on the netlist that make char extracted against the committed
# Liberty at tt and ss, as make recheck runs it
proc static_against {corner} {
    global root out
    set deck [snmdl::recheck::static_deck inj_bias $corner [file join $root build extracted inj_bias.spice] \
        [dict get $snmdl::char::placed inj_bias]]
    set fresh [dict get [snmdl::char::figures [snmdl::spice::run [file join $out static_$corner] $deck] static] static]
    set stated [snmdl::recheck::stated_leakage [snmdl::liberty::read [file join $root lib snmdl_$corner.lib]] inj_bias]
    snmdl::recheck::leakage_ok $stated $fresh
}

test char-17.12 "the committed Liberty gives inj_bias its static power at tt and ss within 5%" -body {
    list [static_against tt] [static_against ss]
} -result {1 1}

# The static power that make char writes for the cells without arcs
test char-17.13 "the static deck of a cell without arcs: one state, the supplies' DC power, no probe" -body {
    set plan [snmdl::char::placed_plan inj_bias tt $cases]
    lassign [snmdl::char::states_deck $plan] deck names
    list $names [lmap line [split $deck \n] {
        if {![regexp {^(xdut|vs_|vi_|cl_|let|tran)} $line]} continue
        set line
    }]
} -result {leak_0 {{xdut VBP VBN VDD VSS inj_bias} {vs_VDD VDD 0 {vdd}} {vs_VSS VSS 0 0} {let leak_0 = 0 - 1.2 * i(vs_VDD) - 0 * i(vs_VSS)}}}

test char-17.14 "a netlist without the cell's ground port fails" -body {
    file mkdir [file join $out noground]
    file copy -force [file join $cases no_ground.spice] [file join $out noground inj_bias.spice]
    snmdl::char::placed_plan inj_bias tt [file join $out noground]
} -returnCodes error -match glob -result "*inj_bias.spice: inj_bias has no port VSS"

test char-17.15 "a cell with arcs is not taken for one without" -body {
    snmdl::char::static_power pn_inv4 tt 1 $cases [file join $out static_wrong]
} -returnCodes error -result "pn_inv4 is not a cell without arcs; those are: inj_bias"

test char-17.16 "a missing or garbled static power result fails" -body {
    set garbled [file join $out garbled_static.dict]
    snmdl::spice::write $garbled "cell inj_bias corner\n"
    list [catch {snmdl::char::read_placed [file join $out none.dict]} a] $a \
        [catch {snmdl::char::read_placed $garbled} b] [string match "*garbled_static.dict is not a result of snmdl::char" $b]
} -match glob -result {1 {no static power result */none.dict} 1 1}

test char-17.17 "make char's static power of inj_bias agrees with the recheck's own deck at tt" -body {
    set path [snmdl::char::static_power inj_bias tt 1 [file join $root build extracted] [file join $out static]]
    set written [dict get [snmdl::char::read_placed $path] leakage]
    set deck [snmdl::recheck::static_deck inj_bias tt [file join $root build extracted inj_bias.spice] \
        [dict get $snmdl::char::placed inj_bias]]
    set fresh [dict get [snmdl::char::figures [snmdl::spice::run [file join $out static_recheck] $deck] static] static]
    expr {abs($written - $fresh) <= 1e-3 * $fresh}
} -result 1

cleanupTests
