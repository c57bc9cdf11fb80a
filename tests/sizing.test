# The sizing sweep's picks and statistics
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench sizing.tcl]

# A result with the given rail gaps at tt, ss and sf_hot
proc result {tt ss sf} {
    dict create tt [dict create rail_gap_pct $tt] ss [dict create rail_gap_pct $ss] \
        sf_hot [dict create rail_gap_pct $sf]
}

proc variant {driver} {
    dict create driver_w $driver injector_w 1.0 injector_l 0.25 resistor_l 3.75
}

test sizing-1.1 {a variant's name gives every size} -body {
    snmdl::sizing::name [variant 0.65]
} -result d0p65_i1_l0p25_r3p75

test sizing-2.1 {the worst rail gap is the highest, wherever it lies} -body {
    list [snmdl::sizing::worst_gap [result 9.5 6.0 7.0]] \
        [snmdl::sizing::worst_gap [result 6.0 7.0 9.5]]
} -result {9.5 9.5}

test sizing-2.2 {a corner without a rail gap fails} -body {
    snmdl::sizing::worst_gap [dict create tt {rail_gap_pct 5} ss {rail_gap_pct 5}]
} -returnCodes error -result {no rail gap at sf_hot}

# the narrowest driver that meets the bound, in either order of the list
set wide [variant 0.7]
set narrow [variant 0.6]
set narrower [variant 0.5]
test sizing-3.1 {the narrowest passing driver is picked, listed first} -body {
    dict get [snmdl::sizing::pick [list $narrow [result 8 8 9.9] $wide [result 7 7 8]] 10] driver_w
} -result 0.6

test sizing-3.2 {the narrowest passing driver is picked, listed last} -body {
    dict get [snmdl::sizing::pick [list $wide [result 7 7 8] $narrow [result 8 8 9.9]] 10] driver_w
} -result 0.6

test sizing-3.3 {a rail gap just past the bound at one corner rules a driver out} -body {
    set results [list $narrower [result 8 10.001 9] $narrow [result 8 8 10.0]]
    dict get [snmdl::sizing::pick $results 10] driver_w
} -result 0.6

test sizing-3.4 {no driver within the bound fails} -body {
    snmdl::sizing::pick [list $narrow [result 8 8 10.01]] 10
} -returnCodes error -match glob -result {no variant keeps*}

test sizing-4.1 {mean and sample standard deviation} -body {
    lassign [snmdl::sizing::stats {2 4 4 4 5 5 7 9}] mean sigma
    list $mean [format %.4f $sigma]
} -result {5.0 2.1381}

test sizing-4.2 {one sample is refused} -body {
    snmdl::sizing::stats {5}
} -returnCodes error -match glob -result {need at least two samples*}

test sizing-5.1 {the guard scales the bound by mean plus three sigma over nominal} -body {
    format %.4f [snmdl::sizing::guarded_bound 10 8.0 8.2 0.2 3]
} -result [format %.4f [expr {10 * 8.0 / 8.8}]]

test sizing-5.2 {a mean below the nominal never loosens the bound} -body {
    snmdl::sizing::guarded_bound 10 8.0 7.0 0.1 3
} -result 10.0

test sizing-5.3 {a garbled nominal fails} -body {
    snmdl::sizing::guarded_bound 10 0 7.0 0.1 3
} -returnCodes error -match glob -result {no guard*}

test sizing-6.1 {a variant folder outside the project is refused} -body {
    snmdl::sizing::extract [variant 0.6] /tmp/nokit_sizing
} -returnCodes error -match glob -result {*must lie inside the project*}

test sizing-4.3 {a row of the mismatch table, the highest sample wherever it lies} -body {
    list [snmdl::sizing::spread sf_hot {8.0 9.0 8.5} 3] [snmdl::sizing::spread sf_hot {9.0 8.0 8.5} 3]
} -result {{| sf_hot | 3 | 8.50 | 0.500 | 9.00 | 10.00 |} {| sf_hot | 3 | 8.50 | 0.500 | 9.00 | 10.00 |}}

# the sweeps of the other cells
source [file join $root tcl bench cell_sizing.tcl]

test sizing-7.1 {a width's variant is named by the cell and the width} -body {
    list [snmdl::cell_sizing::name nn_buf 0.65] [snmdl::cell_sizing::name pn_aoi22 1.3]
} -result {nn_buf_w0p65 pn_aoi22_w1p3}

test sizing-7.2 {a cell without a sweep is refused} -body {
    snmdl::cell_sizing::sweep pn_inv4
} -returnCodes error -result {no sizing sweep for 'pn_inv4', expected one of: nn_buf pn_aoi22}

test sizing-7.3 {an NMOS open drain is built beside its receiver and inj_bias} -body {
    snmdl::cell_sizing::support nn_buf
} -result {inj_bias pn_inv1}

test sizing-7.4 {a cell folder outside the project is refused} -body {
    snmdl::cell_sizing::extract nn_buf 0.6 /tmp/nokit_sizing
} -returnCodes error -match glob -result {*must lie inside the project*}

test sizing-7.6 {a library cell drawn at another width than the sweep chose fails} -body {
    list [catch {snmdl::cell_sizing::drawn stack_w 1.2 1.2}] [catch {snmdl::cell_sizing::drawn stack_w 1.2 1.3} said] $said
} -result {0 1 {the sweep chose stack_w 1.2 um, but the library cell is drawn with 1.3 um}}

test sizing-7.7 {the pick reads the width under the key it is given, in either order} -body {
    set narrow [dict create width 1.2]
    set wide [dict create width 1.3]
    list [dict get [snmdl::sizing::pick [list $narrow [result 8 8 9] $wide [result 7 7 8]] 10 width] width] \
        [dict get [snmdl::sizing::pick [list $wide [result 7 7 8] $narrow [result 8 8 9]] 10 width] width]
} -result {1.2 1.2}

test sizing-7.8 {make reads the cells that have a sweep} -body {
    exec tclsh [file join $root tcl bench cell_sizing.tcl] cells
} -result {nn_buf pn_aoi22}

test sizing-7.5 {a row gives the width, V_L at each corner, the worst gap and margin and I_on} -body {
    set result [dict create]
    foreach {corner vl gap margin} {tt 69.1 5.75 709.9 ss 71.7 6.64 666.2 sf_hot 91.8 8.50 651.8} {
        dict set result $corner [dict create vl_mv $vl rail_gap_pct $gap margin_mv $margin ion_ua 115.6]
    }
    snmdl::cell_sizing::row 0.65 $result
} -result {| 0.65 | 69.1 | 71.7 | 91.8 | 8.50 | 652 | 115.6 |}

cleanupTests
