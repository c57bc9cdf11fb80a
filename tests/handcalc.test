# Square-law fits and the hand figures of pn_inv4 against ngspice and the Liberty files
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
    exec signoff extract [file join $root signoff snmdl.toml] pn_inv4 inj_bias pn_inv1 nn_buf -j 1 \
        --to [file join $out extracted] --out [file join $out signoff]
    set figures [snmdl::handcalc::compare [file join $out run] tt [file join $out extracted]]
    list [snmdl::handcalc::agrees [dict get $figures hand_vl_mv] [dict get $figures sim_vl_mv]] \
        [snmdl::handcalc::agrees [dict get $figures hand_ion_ua] [dict get $figures sim_ion_ua]]
} -result {1 1}

test handcalc-7.1 {SPICE numbers take their scale suffix} -body {
    lmap {text value} {0.221p 2.21e-13 1.98u 1.98e-6 2e-16 2e-16 1meg 1e6} {
        near [snmdl::handcalc::number $text] $value
    }
} -result {1 1 1 1}

test handcalc-7.2 {a garbled SPICE number fails} -body {
    snmdl::handcalc::number 0.65uu
} -returnCodes error -match glob -result {not a number*}

test handcalc-7.3 {a card expression takes the instance's pre_layout} -body {
    near [snmdl::handcalc::evaluate {'2.9423e-08 -((1-pre_layout)*9e-09 )'} {pre_layout 0}] 2.0423e-8
} -result 1

test handcalc-7.4 {an unknown name in a card expression fails} -body {
    snmdl::handcalc::evaluate {'2.2404e-09*toxo_factor'} {}
} -returnCodes error -match glob -result {unknown name toxo_factor*}

test handcalc-7.5 {the NMOS card at ss takes the corner's thicker oxide} -body {
    near [snmdl::handcalc::parameter [snmdl::handcalc::card ss sg13_lv_nmos] toxo {}] [expr {2.2404e-9 * 1.04}]
} -result 1

# lp_cox, lp_cgov and lp_cfr as ngspice's operating point of one device prints them at tt
test handcalc-8.1 {a driver's channel and side capacitance match ngspice's} -body {
    set card [snmdl::handcalc::card tt sg13_lv_nmos]
    set values [snmdl::handcalc::instance {w=0.65u l=0.13u pre_layout=0}]
    list [near [snmdl::handcalc::channel $card $values] 3.80791e-16 1e-4] \
        [near [snmdl::handcalc::overlap $card $values] [expr {2.07755e-16 + 1.28e-16}] 1e-4]
} -result {1 1}

test handcalc-8.2 {the injector's side capacitance matches ngspice's} -body {
    set values [snmdl::handcalc::instance {w=1u l=0.13u pre_layout=0}]
    near [snmdl::handcalc::overlap [snmdl::handcalc::card tt sg13_lv_pmos] $values] \
        [expr {2.83168e-16 + 1.015e-16}] 1e-4
} -result 1

test handcalc-8.3 {the mean depletion factor is the integral over the swing} -body {
    set sum 0.0
    for {set k 0} {$k < 1000} {incr k} {
        set sum [expr {$sum + (1.0 + ($k + 0.5) * 1.2e-3 / 0.77) ** -0.36 / 1000.0}]
    }
    near [snmdl::handcalc::depletion 1.2 0.77 0.36] $sum 1e-5
} -result 1

test handcalc-8.4 {wiring to a driver's output and its drain overlap take the Miller factor} -body {
    set terms [snmdl::handcalc::input_capacitance [file join $cases input.spice] pn_inv4 A tt \
        {n_vt 0.5} 1.2 0.12]
    list [near [dict get $terms wiring] 1e-16] [near [dict get $terms output_wiring] 3.8e-16] \
        [near [expr {[dict get $terms drain_overlap] / [dict get $terms source_overlap]}] 1.9]
} -result {1 1 1}

test handcalc-9.1 {the injector current is the saturation square law} -body {
    near [snmdl::handcalc::injector_current {p_vt 0.4 p_k 4e-4} 1.2 0.25] [expr {2e-4 * 0.55 ** 2}]
} -result 1

# against Liberty: 30% either way for the input capacitance, 25% for leakage
foreach {hand expected} {0.69 0 0.71 1 1.29 1 1.31 0} {
    test handcalc-10.c$hand "a hand capacitance $hand times Liberty's" -body {
        snmdl::handcalc::agrees $hand 1.0 $snmdl::handcalc::capacitance_tolerance
    } -result $expected
}
foreach {hand expected} {0.74 0 0.76 1 1.24 1 1.26 0} {
    test handcalc-10.l$hand "a hand leakage $hand times Liberty's" -body {
        snmdl::handcalc::agrees $hand 1.0 $snmdl::handcalc::leakage_tolerance
    } -result $expected
}

test handcalc-11.1 {Liberty values are read in their file's units, from the named cell} -body {
    set path [file join $cases liberty_good.lib]
    list [near [snmdl::handcalc::liberty_capacitance $path pn_inv4 A] 5.5e-15] \
        [near [snmdl::handcalc::liberty_leakage $path pn_inv4 !A] 6.5e-5]
} -result {1 1}

test handcalc-11.2 {a missing pin capacitance fails} -body {
    snmdl::handcalc::liberty_capacitance [file join $cases liberty_missing.lib] pn_inv4 A
} -returnCodes error -match glob -result {Liberty: 0 values of capacitance, expected one}

test handcalc-11.3 {a garbled pin capacitance fails} -body {
    snmdl::handcalc::liberty_capacitance [file join $cases liberty_garbled.lib] pn_inv4 A
} -returnCodes error -match glob -result {capacitance of pn_inv4 A is not a positive number*}

test handcalc-11.4 {a missing leakage of the state fails} -body {
    snmdl::handcalc::liberty_leakage [file join $cases liberty_missing.lib] pn_inv4 !A
} -returnCodes error -match glob -result {*0 leakage_power groups of pn_inv4 when !A*}

test handcalc-11.5 {a garbled leakage fails} -body {
    snmdl::handcalc::liberty_leakage [file join $cases liberty_garbled.lib] pn_inv4 !A
} -returnCodes error -match glob -result {leakage of pn_inv4 when !A is not a positive number*}

test handcalc-12.1 {hand input capacitance and leakage of pn_inv4 lie within tolerance of lib/snmdl_tt.lib} -body {
    exec signoff extract [file join $root signoff snmdl.toml] pn_inv4 inj_bias pn_inv1 nn_buf -j 1 \
        --to [file join $out extracted] --out [file join $out signoff]
    set hand [snmdl::handcalc::hand [file join $out liberty] tt [file join $out extracted]]
    set figures [snmdl::handcalc::against_liberty $hand tt [file join $out extracted] \
        [file join $root lib snmdl_tt.lib]]
    list [snmdl::handcalc::agrees [dict get $figures hand_cin_ff] [dict get $figures lib_cin_ff] \
            $snmdl::handcalc::capacitance_tolerance] \
        [snmdl::handcalc::agrees [dict get $figures hand_leak_uw] [dict get $figures lib_leak_uw] \
            $snmdl::handcalc::leakage_tolerance] \
        [snmdl::handcalc::agrees [dict get $figures hand_fall_power_fj] [dict get $figures lib_fall_power_fj] \
            $snmdl::handcalc::energy_tolerance] \
        [snmdl::handcalc::agrees [dict get $figures hand_rise_power_fj] [dict get $figures lib_rise_power_fj] \
            $snmdl::handcalc::energy_tolerance]
} -result {1 1 1 1}

# injector energy along a ramp of A
set square {p_k 2e-4 p_vt 0.3}

test handcalc-13.1 {a rising ramp: saturation for half the ramp, then triode} -body {
    near [snmdl::handcalc::ramp_energy $square 1.2 0.3 1e-9 1] 36e-15 1e-4
} -result 1

test handcalc-13.2 {a falling ramp falls short of the final current while in triode} -body {
    near [snmdl::handcalc::ramp_energy $square 1.2 0.3 1e-9 0] -7.2e-15 1e-4
} -result 1

test handcalc-13.3 {the two edges have opposite signs, so a swapped edge cannot pass} -body {
    set up [snmdl::handcalc::ramp_energy $square 1.2 0.3 1e-9 1]
    set down [snmdl::handcalc::ramp_energy $square 1.2 0.3 1e-9 0]
    list [snmdl::handcalc::agrees $up $down $snmdl::handcalc::energy_tolerance] \
        [snmdl::handcalc::agrees $down $up $snmdl::handcalc::energy_tolerance]
} -result {0 0}

test handcalc-13.4 {an injector that is off fails} -body {
    snmdl::handcalc::ramp_energy $square 1.2 1.0 1e-9 1
} -returnCodes error -match glob -result {no injector current to integrate*}

test handcalc-13.5 {an energy 29.9% off passes, 30.1% off fails} -body {
    list [snmdl::handcalc::agrees 1.299 1.0 $snmdl::handcalc::energy_tolerance] \
        [snmdl::handcalc::agrees 1.301 1.0 $snmdl::handcalc::energy_tolerance]
} -result {1 0}

test handcalc-13.6 {energies are read only from a library in pF} -body {
    snmdl::handcalc::liberty_energy [file join $cases liberty_good.lib] pn_inv4 Y0 fall_power 500e-12
} -returnCodes error -match glob -result {*capacitive_load_unit must be 1 pF}

test handcalc-13.7 {the committed library gives a positive fall and a negative rise energy at 500 ps} -body {
    set lib [file join $root lib snmdl_tt.lib]
    list [expr {[snmdl::handcalc::liberty_energy $lib pn_inv4 Y0 fall_power 500e-12] > 0}] \
        [expr {[snmdl::handcalc::liberty_energy $lib pn_inv4 Y0 rise_power 500e-12] < 0}]
} -result {1 1}

cleanupTests
