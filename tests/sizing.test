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

test sizing-1.2 {a variant is built with a pn_inv1 load of its own injector and driver} -body {
    set variant [dict create driver_w 0.55 injector_w 0.5 injector_l 0.13 resistor_l 6.0]
    join [snmdl::sizing::cells $variant out] \n
} -result [join {
    {snmdl::cell pn_inv -drains 4 -name pn_inv4 -driver_w 0.55 -injector_w 0.5 -injector_l 0.13 -out out}
    {snmdl::cell pn_inv -drains 1 -name pn_inv1 -driver_w 0.55 -injector_w 0.5 -injector_l 0.13 -out out}
    {snmdl::cell inj_bias -injector_w 0.5 -injector_l 0.13 -resistor_l 6.0 -out out}
    {snmdl::cell nn_buf -name nn_buf -out out}} \n]

# a variant folder with only some of its netlists
set scratch [file join $root build test sizing]
file delete -force $scratch
set partial [file join $scratch [snmdl::sizing::name [variant 0.6]] extracted]
file mkdir $partial
foreach cell {pn_inv4 inj_bias nn_buf} {
    close [open [file join $partial $cell.spice] w]
}

test sizing-1.3 {a variant without its extracted load fails} -body {
    snmdl::sizing::netlists [variant 0.6] $scratch
} -returnCodes error -match glob -result {no extracted pn_inv1: */d0p6_i1_l0p25_r3p75/extracted/pn_inv1.spice is missing}

test sizing-1.4 {the netlists of a variant are the cell, its load, the bias and the NMOS injector's cell} -body {
    close [open [file join $partial pn_inv1.spice] w]
    lmap path [snmdl::sizing::netlists [variant 0.6] $scratch] {file tail $path}
} -result {pn_inv4.spice pn_inv1.spice inj_bias.spice nn_buf.spice}

test sizing-1.5 {a variant folder that was never extracted fails} -body {
    snmdl::sizing::netlists [variant 0.7] $scratch
} -returnCodes error -match glob -result {no extracted pn_inv4: *}
file delete -force $scratch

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

test sizing-6.2 {a library cell's size comes from its views, also where its entry gives none} -body {
    list [snmdl::sizing::drawn_size pn_inv1 driver_w] [snmdl::sizing::drawn_size pn_inv4 driver_w] \
        [snmdl::sizing::drawn_size pn_aoi22 stack_w] [snmdl::sizing::drawn_size inj_bias resistor_l]
} -result {0.65 0.65 1.2 3.75}

test sizing-6.3 {a size the views do not give fails} -body {
    snmdl::sizing::drawn_size pn_inv4 stack_w
} -returnCodes error -result {the views of pn_inv4 give no size stack_w}

test sizing-6.4 {the drawn width passes, and a width just past it either way fails} -body {
    list [catch {snmdl::sizing::drawn pn_inv4 driver_w 0.65}] \
        [catch {snmdl::sizing::drawn pn_inv4 driver_w 0.6500000005}] \
        [catch {snmdl::sizing::drawn pn_inv4 driver_w 0.650000002}] \
        [catch {snmdl::sizing::drawn pn_inv4 driver_w 0.649999998}]
} -result {0 0 1 1}

test sizing-6.5 {a library cell drawn with another driver than the pick fails} -body {
    snmdl::sizing::drawn pn_inv4 driver_w 0.6
} -returnCodes error -result {the sweep has driver_w 0.6 um for pn_inv4, but the library cell is drawn with 0.65 um}

test sizing-6.6 {the commit note leaves out the sizing pages only} -body {
    snmdl::sizing::relevant {doc/sizing_nn_buf.md tcl/bench/sizing.tcl doc/sizing.md doc/design.md doc/sizing_pn_inv1.md}
} -result {tcl/bench/sizing.tcl doc/design.md}

# the sweeps of the other cells
source [file join $root tcl bench cell_sizing.tcl]

test sizing-7.1 {a width's variant is named by the cell and the width} -body {
    list [snmdl::cell_sizing::name nn_buf 0.65] [snmdl::cell_sizing::name pn_aoi22 1.3]
} -result {nn_buf_w0p65 pn_aoi22_w1p3}

test sizing-7.2 {a cell without a sweep is refused} -body {
    snmdl::cell_sizing::sweep pn_inv4
} -returnCodes error -result {no sizing sweep for 'pn_inv4', expected one of: pn_inv1 nn_buf pn_aoi22 np_oai22}

test sizing-7.3 {an NMOS open drain is built beside its receiver and inj_bias, nn_buf beside its driver too} -body {
    list [snmdl::cell_sizing::support pn_aoi22] [snmdl::cell_sizing::support nn_buf]
} -result {{inj_bias pn_inv1} {inj_bias np_oai22 pn_inv1}}

test sizing-7.9 {pn_inv1 is its own receiver, so only inj_bias is built beside it} -body {
    list [snmdl::cell_sizing::receiver pn_inv1] [snmdl::cell_sizing::support pn_inv1] \
        [snmdl::cell_sizing::receiver nn_buf] [snmdl::cell_sizing::receiver pn_aoi22]
} -result {pn_inv1 inj_bias pn_inv1 pn_inv1}

test sizing-7.10 {a pn_inv1 width is drawn once, and no library copy overwrites it} -body {
    join [snmdl::cell_sizing::cells pn_inv1 0.6 out] \n
} -result [join {
    {snmdl::cell pn_inv -drains 1 -driver_w 0.6 -name pn_inv1 -out out}
    {snmdl::cell inj_bias -name inj_bias -out out}} \n]

test sizing-7.11 {another cell's width is drawn beside the library's load and bias} -body {
    join [snmdl::cell_sizing::cells nn_buf 0.6 out] \n
} -result [join {
    {snmdl::cell nn_buf -driver_w 0.6 -name nn_buf -out out}
    {snmdl::cell inj_bias -name inj_bias -out out}
    {snmdl::cell np_oai -name np_oai22 -out out}
    {snmdl::cell pn_inv -drains 1 -name pn_inv1 -out out}} \n]

test sizing-7.4 {a cell folder outside the project is refused} -body {
    snmdl::cell_sizing::extract nn_buf 0.6 /tmp/nokit_sizing
} -returnCodes error -match glob -result {*must lie inside the project*}

test sizing-7.6 {a library cell drawn at another width than the sweep chose fails} -body {
    list [catch {snmdl::sizing::drawn pn_aoi22 stack_w 1.2}] [catch {snmdl::sizing::drawn pn_aoi22 stack_w 1.3} said] $said
} -result {0 1 {the sweep has stack_w 1.3 um for pn_aoi22, but the library cell is drawn with 1.2 um}}

test sizing-7.7 {the pick reads the width under the key it is given, in either order} -body {
    set narrow [dict create width 1.2]
    set wide [dict create width 1.3]
    list [dict get [snmdl::sizing::pick [list $narrow [result 8 8 9] $wide [result 7 7 8]] 10 width] width] \
        [dict get [snmdl::sizing::pick [list $wide [result 7 7 8] $narrow [result 8 8 9]] 10 width] width]
} -result {1.2 1.2}

test sizing-7.8 {make reads the cells that have a sweep} -body {
    exec tclsh [file join $root tcl bench cell_sizing.tcl] cells
} -result {pn_inv1 nn_buf pn_aoi22 np_oai22}

test sizing-7.5 {a row gives the width, V_L at each corner, the worst gap and margin, I_on and the area} -body {
    set result [dict create]
    foreach {corner vl gap margin} {tt 69.1 5.75 709.9 ss 71.7 6.64 666.2 sf_hot 91.8 8.50 651.8} {
        dict set result $corner [dict create vl_mv $vl rail_gap_pct $gap margin_mv $margin ion_ua 115.6]
    }
    snmdl::cell_sizing::row pn_inv1 0.65 $result 10.886
} -result {| 0.65 | 69.1 | 71.7 | 91.8 | 8.50 | 652 | 115.6 | 10.89 |}

# P-type outputs: V_H, and fs_hot beside the sizing corners
proc p_result {tt ss sf fs} {
    set result [dict create]
    foreach corner {tt ss sf_hot fs_hot} gap [list $tt $ss $sf $fs] {
        dict set result $corner [dict create vh_mv [expr {1200 - 12 * $gap}] rail_gap_pct $gap \
            margin_mv [expr {400 - $gap}] ion_ua 40.0]
    }
    return $result
}

test sizing-8.1 {an NMOS open drain is judged by V_L, a PMOS one by V_H} -body {
    list [snmdl::cell_sizing::level nn_buf] [snmdl::cell_sizing::level pn_aoi22] \
        [snmdl::cell_sizing::level np_oai22]
} -result {vl_mv vl_mv vh_mv}

test sizing-8.2 {a sweep without corners takes the sizing corners and sf_hot as its guard} -body {
    set sweep [snmdl::cell_sizing::sweep pn_aoi22]
    list [dict get $sweep corners] [dict get $sweep guard]
} -result {{tt ss sf_hot} sf_hot}

test sizing-8.3 {np_oai22 is swept at fs_hot too, with its guard there} -body {
    set sweep [snmdl::cell_sizing::sweep np_oai22]
    list [dict get $sweep corners] [dict get $sweep guard]
} -result {{tt ss sf_hot fs_hot} fs_hot}

test sizing-8.4 {a guard corner outside the sweep's corners fails} -setup {
    set saved $snmdl::cell_sizing::sweeps
    dict set snmdl::cell_sizing::sweeps np_oai22 guard ff_cold
} -body {
    snmdl::cell_sizing::sweep np_oai22
} -cleanup {
    set snmdl::cell_sizing::sweeps $saved
} -returnCodes error -result {the guard corner ff_cold of np_oai22 is not one of its corners}

test sizing-8.5 {an unknown corner in a sweep fails} -setup {
    set saved $snmdl::cell_sizing::sweeps
    dict set snmdl::cell_sizing::sweeps np_oai22 corners {tt nokit_hot}
} -body {
    snmdl::cell_sizing::sweep np_oai22
} -cleanup {
    set snmdl::cell_sizing::sweeps $saved
} -returnCodes error -match glob -result {unknown corner 'nokit_hot', expected one of: *}

test sizing-8.6 {the worst gap over named corners counts fs_hot, in either place of the highest} -body {
    list [snmdl::sizing::worst_gap [p_result 6 7 8 9.5] {tt ss sf_hot fs_hot}] \
        [snmdl::sizing::worst_gap [p_result 9.5 7 8 6] {tt ss sf_hot fs_hot}] \
        [snmdl::sizing::worst_gap [p_result 6 7 8 9.5]]
} -result {9.5 9.5 8}

test sizing-8.7 {a named corner without a figure fails} -body {
    snmdl::sizing::worst_gap [result 6 7 8] {tt ss sf_hot fs_hot}
} -returnCodes error -result {no rail gap at fs_hot}

test sizing-8.8 {a width just past the bound at fs_hot alone is passed over when fs_hot is named} -body {
    set narrow [dict create width 2.6]
    set wide [dict create width 2.8]
    set corners {tt ss sf_hot fs_hot}
    list [dict get [snmdl::sizing::pick [list $narrow [p_result 7 8 8 10.01] $wide [p_result 6 7 7 9.2]] 10 width $corners] width] \
        [dict get [snmdl::sizing::pick [list $wide [p_result 6 7 7 9.2] $narrow [p_result 7 8 8 10.01]] 10 width $corners] width] \
        [dict get [snmdl::sizing::pick [list $narrow [p_result 7 8 8 10.0] $wide [p_result 6 7 7 9.2]] 10 width $corners] width] \
        [dict get [snmdl::sizing::pick [list $narrow [p_result 7 8 8 10.01] $wide [p_result 6 7 7 9.2]] 10 width] width]
} -result {2.8 2.8 2.6 2.6}

test sizing-8.9 {a P-type row gives V_H at each of its corners and the worst of them} -body {
    snmdl::cell_sizing::row np_oai22 2.6 [p_result 6.0 7.0 7.5 8.25] 32.659
} -result {| 2.60 | 1128.0 | 1116.0 | 1110.0 | 1101.0 | 8.25 | 392 | 40.0 | 32.66 |}

test sizing-8.10 {np_oai22 is built beside inj_bias, its receiver nn_buf and that one's unit load} -body {
    list [snmdl::cell_sizing::receiver np_oai22] [snmdl::cell_sizing::support np_oai22] \
        [join [snmdl::cell_sizing::cells np_oai22 2.6 out] \n]
} -result [list nn_buf {inj_bias nn_buf pn_inv1} [join {
    {snmdl::cell np_oai -stack_w 2.6 -name np_oai22 -out out}
    {snmdl::cell inj_bias -name inj_bias -out out}
    {snmdl::cell nn_buf -name nn_buf -out out}
    {snmdl::cell pn_inv -drains 1 -name pn_inv1 -out out}} \n]]

# the receiver of a P-type output at V_H
test sizing-9.1 {each output drives one receiver, and a second receiver sits at VDD} -body {
    lassign [snmdl::cell_sizing::receiver_deck np_oai22] deck names roles
    set lines [split $deck \n]
    list [join [lsearch -all -inline -glob $lines {[xv]*}] \n] $names $roles
} -result [list [join {
    {vdd vdd 0 {vdd}}
    {xbias vbp vbn vdd 0 inj_bias}
    {vin_a in_a 0 0}
    {vin_b in_b 0 0}
    {vin_c in_c 0 {vdd}}
    {vin_d in_d 0 {vdd}}
    {xcell in_a in_b in_c in_d vbn out_y vdd 0 np_oai22}
    {xr_out_y_y0_load r_out_y_y0 vbp r_out_y_y0_load_y vdd 0 pn_inv1}
    {xr_out_y_y1_load r_out_y_y1 vbp r_out_y_y1_load_y vdd 0 pn_inv1}
    {xr_out_y out_y vbn r_out_y_y0 r_out_y_y1 vdd 0 nn_buf}
    {xreference_y0_load reference_y0 vbp reference_y0_load_y vdd 0 pn_inv1}
    {xreference_y1_load reference_y1 vbp reference_y1_load_y vdd 0 pn_inv1}
    {xreference vdd vbn reference_y0 reference_y1 vdd 0 nn_buf}} \n] \
    {out_y_mv r_out_y_y0_mv r_out_y_y1_mv reference_y0_mv reference_y1_mv} \
    {high out_y received {r_out_y_y0 r_out_y_y1} reference {reference_y0 reference_y1}}]

test sizing-9.2 {a cell with NMOS open drains has no receiver at V_H} -body {
    snmdl::cell_sizing::receiver_deck nn_buf
} -returnCodes error -result {nn_buf has no PMOS open drains to drive a receiver with}

proc levels {y r0 r1 f0 f1} {
    dict create out_y_mv $y r_out_y_y0_mv $r0 r_out_y_y1_mv $r1 reference_y0_mv $f0 reference_y1_mv $f1
}
set roles {high out_y received {r_out_y_y0 r_out_y_y1} reference {reference_y0 reference_y1}}
set two_outputs {high {out_y out_z} received {r_out_y_y0} reference {reference_y0}}

test sizing-9.3 {the highest receiver level is picked, on either drain} -body {
    list [dict get [snmdl::cell_sizing::receiver_levels [levels 1000 110.8 110.9 91.7 91.8] $roles] received] \
        [dict get [snmdl::cell_sizing::receiver_levels [levels 1000 110.9 110.8 91.8 91.7] $roles] received] \
        [dict get [snmdl::cell_sizing::receiver_levels [levels 1000 110.9 110.8 91.8 91.7] $roles] reference] \
        [dict get [snmdl::cell_sizing::receiver_levels [levels 1000 110.9 110.8 91.7 91.8] $roles] reference]
} -result {110.9 110.9 91.8 91.8}

test sizing-9.4 {the lowest V_H is picked, on either output} -body {
    set figures [dict merge [levels 1003.5 1 1 1 1] {out_z_mv 1003.4}]
    set swapped [dict merge [levels 1003.4 1 1 1 1] {out_z_mv 1003.5}]
    list [dict get [snmdl::cell_sizing::receiver_levels $figures $two_outputs] high] \
        [dict get [snmdl::cell_sizing::receiver_levels $swapped $two_outputs] high]
} -result {1003.4 1003.4}

test sizing-9.5 {a level that the run did not print fails} -body {
    snmdl::cell_sizing::receiver_levels [dict remove [levels 1000 110 110 91 91] r_out_y_y1_mv] $roles
} -returnCodes error -result {no level of r_out_y_y1}

test sizing-9.6 {a role without levels fails} -body {
    snmdl::cell_sizing::receiver_levels [levels 1000 110 110 91 91] {high out_y received {} reference {reference_y0}}
} -returnCodes error -result {no received levels}

test sizing-9.7 {a garbled level in the run's output fails} -body {
    lassign [snmdl::cell_sizing::receiver_deck np_oai22] deck names
    snmdl::spice::figures "out_y_mv = 1003.5\nr_out_y_y0_mv = nan\n" $names
} -returnCodes error -result {figure r_out_y_y0_mv is not a number: 'nan'}

# nn_buf driven by np_oai22
test sizing-10.1 {nn_buf is swept at fs_hot too, with np_oai22 driving its input} -body {
    set sweep [snmdl::cell_sizing::sweep nn_buf]
    list [dict get $sweep corners] [dict get $sweep guard] [dict get $sweep driven_by]
} -result {{tt ss sf_hot fs_hot} sf_hot np_oai22}

test sizing-10.2 {a driven cell that no PMOS drain lands on fails} -setup {
    set saved $snmdl::cell_sizing::sweeps
    dict set snmdl::cell_sizing::sweeps pn_aoi22 driven_by np_oai22
} -body {
    snmdl::cell_sizing::sweep pn_aoi22
} -cleanup {
    set snmdl::cell_sizing::sweeps $saved
} -returnCodes error -result {pn_aoi22 is driven by np_oai22 in its sweep, but it is not the receiver of PMOS open drains}

test sizing-10.3 {a driver without a PMOS open drain fails} -setup {
    set saved $snmdl::cell_sizing::sweeps
    dict set snmdl::cell_sizing::sweeps nn_buf driven_by pn_aoi22
} -body {
    snmdl::cell_sizing::sweep nn_buf
} -cleanup {
    set snmdl::cell_sizing::sweeps $saved
} -returnCodes error -result {nn_buf is driven by pn_aoi22 in its sweep, which has no PMOS open drain}

test sizing-10.4 {the driven gap sizes the cell when it is the worse, and the row's gap when that is} -body {
    set driven [snmdl::cell_sizing::driven {rail_gap_pct 8.50 vl_mv 91.8} {high 1003.5 received 110.8 reference 91.8} 1.08]
    set row [snmdl::cell_sizing::driven {rail_gap_pct 9.50 vl_mv 102.6} {high 1100.0 received 97.2 reference 91.8} 1.08]
    list [format %.2f [dict get $driven rail_gap_pct]] [dict get $driven row_gap_pct] \
        [format %.2f [dict get $driven driven_gap_pct]] [dict get $driven driven_vh_mv] \
        [format %.2f [dict get $row rail_gap_pct]] [format %.2f [dict get $row driven_gap_pct]]
} -result {10.26 8.50 10.26 1003.5 9.50 9.00}

test sizing-10.5 {a driven run without the receiver's level fails} -body {
    snmdl::cell_sizing::driven {rail_gap_pct 8.50} {high 1003.5 reference 91.8} 1.08
} -returnCodes error -result {no figure received for the driven rail gap}

test sizing-10.6 {a garbled row gap fails} -body {
    snmdl::cell_sizing::driven {rail_gap_pct x} {high 1003.5 received 110.8} 1.08
} -returnCodes error -result {no figure rail_gap_pct for the driven rail gap}

test sizing-10.7 {a row of a driven sweep gives the driven V_L at each corner} -body {
    set result [dict create]
    foreach {corner vl driven gap} {tt 69.1 80.2 6.68 ss 71.7 87.9 8.14 sf_hot 91.8 110.8 10.26 fs_hot 70.8 83.3 7.71} {
        dict set result $corner [dict create vl_mv $vl driven_vl_mv $driven rail_gap_pct $gap margin_mv 650 ion_ua 115.6]
    }
    snmdl::cell_sizing::row nn_buf 0.65 $result 18.144
} -result {| 0.65 | 69.1 | 71.7 | 91.8 | 70.8 | 80.2 | 87.9 | 110.8 | 83.3 | 10.26 | 650 | 115.6 | 18.14 |}

# the area of a width comes from the LEF of its build
set built [file join $root tests cases sizing]

test sizing-8.11 {the area of a width is the SIZE of its LEF} -body {
    snmdl::cell_sizing::area np_oai22 2.6 $built
} -result 32.6592

test sizing-8.12 {a width that was never built fails} -body {
    snmdl::cell_sizing::area np_oai22 2.8 $built
} -returnCodes error -match glob -result {no LEF */np_oai22_w2p8/lef/np_oai22.lef}

test sizing-8.13 {a LEF whose SIZE is garbled fails} -body {
    snmdl::cell_sizing::area np_oai22 2.4 $built
} -returnCodes error -match glob -result {*SIZE of np_oai22 not understood: SIZE 8.640 BY ;}

cleanupTests
