# Square-law fits and the hand figures of V_L and I_on
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases handcalc]
source [file join $root tcl bench handcalc.tcl]

proc near {a b {rel 1e-6}} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# exact square-law points
proc saturation_points {vt k} {
    set points {}
    for {set v 0.0} {$v <= 1.2} {set v [expr {$v + 0.05}]} {
        lappend points $v [expr {$v > $vt ? $k / 2.0 * ($v - $vt) ** 2 : 0.0}]
    }
    return $points
}

test handcalc-1.1 {a saturation fit recovers V_T and k} -body {
    lassign [snmdl::handcalc::fit_saturation [saturation_points 0.4 3e-4] {0.7 1.1}] vt k
    list [near $vt 0.4] [near $k 3e-4]
} -result {1 1}

test handcalc-1.2 {a triode fit recovers V_T and k} -body {
    set points {}
    foreach v {0.7 0.8 0.9 1.0 1.1 1.2} {
        lappend points $v [expr {-2e-3 * 0.05 * ($v - 0.5 - 0.025)}]
    }
    lassign [snmdl::handcalc::fit_triode $points {0.8 1.2} 0.05] vt k
    list [near $vt 0.5] [near $k 2e-3]
} -result {1 1}

test handcalc-1.3 {a fit window with two points is refused} -body {
    snmdl::handcalc::fit_saturation [saturation_points 0.4 3e-4] {0.7 0.75}
} -returnCodes error -match glob -result {fewer than 3 points*}

test handcalc-1.4 {a falling characteristic is refused} -body {
    snmdl::handcalc::fit_triode {0.8 3e-6 0.9 2e-6 1.0 1e-6 1.1 0.5e-6} {0.8 1.1} 0.05
} -returnCodes error -match glob -result {*no positive slope}

test handcalc-2.1 {a garbled sweep line fails} -body {
    snmdl::handcalc::read_sweep [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled line*}

test handcalc-2.2 {a missing sweep file fails} -body {
    snmdl::handcalc::read_sweep [file join $cases missing.txt]
} -returnCodes error -match glob -result {no sweep data*}

test handcalc-3.1 {every finger of a folded injector is found, in its own cell only} -body {
    llength [snmdl::handcalc::devices [file join $cases two_devices.spice] pn_inv4 sg13_lv_pmos {VBP A}]
} -result 2

test handcalc-3.2 {one drain is found by its output} -body {
    lindex [snmdl::handcalc::devices [file join $cases two_devices.spice] pn_inv4 sg13_lv_nmos {Y1 A}] 0 0
} -result {Y1 A VSS VSS}

test handcalc-3.3 {no device on the nets fails} -body {
    snmdl::handcalc::devices [file join $cases two_devices.spice] pn_inv4 sg13_lv_nmos {Y3 A}
} -returnCodes error -match glob -result {no sg13_lv_nmos device*}

test handcalc-4.1 {V_L solves the triode equation for the injector current} -body {
    set fits {p_vt 0.4 p_k 4e-4 n_vt 0.5 n_k 2e-3}
    lassign [snmdl::handcalc::low_level $fits 1.2 0.25] vl current
    set back [expr {2e-3 * ((1.2 - 0.5) * $vl - $vl * $vl / 2.0)}]
    list [near $current [expr {2e-4 * 0.55 ** 2}]] [near $back $current]
} -result {1 1}

test handcalc-4.2 {a driver too weak for the injector fails} -body {
    snmdl::handcalc::low_level {p_vt 0.4 p_k 4e-2 n_vt 0.5 n_k 2e-4} 1.2 0.25
} -returnCodes error -match glob -result {*cannot sink*}

# the tolerance is 25% either way
foreach {hand expected} {0.76 1 0.74 0 1.24 1 1.26 0} {
    test handcalc-5.$hand "a hand figure $hand times the simulated one" -body {
        snmdl::handcalc::agrees $hand 1.0
    } -result $expected
}

# the comparison at one point: tt, on the netlists signoff extracts
set out [file join $root build test handcalc]
file delete -force $out
test handcalc-6.1 {hand V_L and I_on of pn_inv4 lie within 25% of mdl_dc at tt} -body {
    exec signoff extract [file join $root signoff snmdl.toml] pn_inv4 inj_bias -j 1 \
        --to [file join $out extracted] --out [file join $out signoff]
    set figures [snmdl::handcalc::compare [file join $out run] tt [file join $out extracted]]
    list [snmdl::handcalc::agrees [dict get $figures hand_vl_mv] [dict get $figures sim_vl_mv]] \
        [snmdl::handcalc::agrees [dict get $figures hand_ion_ua] [dict get $figures sim_ion_ua]]
} -result {1 1}

cleanupTests
