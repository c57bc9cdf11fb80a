# The VBN mirror study: its judgement, picks and netlist readers, without ngspice
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mirror]
source [file join $root tcl bench bias.tcl]

proc row {ratio margin} {
    dict create ratio_pct $ratio margin_v $margin
}

# judgement: the NMOS current within 10% and MPM saturated
foreach {ratio margin misses} {
    109.99 0.001 0  110.01 0.05 1  90.01 0.05 0  89.99 0.05 1
    100 0.001 0  100 0 1  100 -0.001 1  111 -0.01 2
} {
    test mirror-1.$ratio/$margin "NMOS current at $ratio% and a margin of $margin V" -body {
        llength [lindex [snmdl::bias_study::judge [dict create tt [row $ratio $margin]] tt 10.0] 0]
    } -result $misses
}

test mirror-1.10 {the largest current error and the least margin are found in either order} -body {
    set a [dict create tt [row 104 0.2] ss [row 93 0.05]]
    set b [dict create tt [row 93 0.05] ss [row 104 0.2]]
    list [lrange [snmdl::bias_study::judge $a {tt ss} 10.0] 1 2] \
        [lrange [snmdl::bias_study::judge $b {tt ss} 10.0] 1 2]
} -result {{ss ss} {tt tt}}

test mirror-1.11 {an error above 100% counts as one below it} -body {
    set a [dict create tt [row 106 0.1] ss [row 95 0.1]]
    set b [dict create tt [row 95 0.1] ss [row 106 0.1]]
    list [lindex [snmdl::bias_study::judge $a {tt ss} 10.0] 1] [lindex [snmdl::bias_study::judge $b {tt ss} 10.0] 1]
} -result {tt ss}

test mirror-1.12 {a corner without figures fails} -body {
    snmdl::bias_study::judge [dict create tt [row 100 0.1]] {tt ss} 10.0
} -returnCodes error -result {no figures at ss}

test mirror-1.13 {a garbled figure fails} -body {
    snmdl::bias_study::judge [dict create tt [row 100 nan0]] tt 10.0
} -returnCodes error -result {tt: no number for margin_v}

test mirror-1.14 {a missing figure fails} -body {
    snmdl::bias_study::judge [dict create tt {ratio_pct 100}] tt 10.0
} -returnCodes error -result {tt: no number for margin_v}

test mirror-1.15 {no corners fail} -body {
    snmdl::bias_study::judge {} {} 10.0
} -returnCodes error -result {no corners to judge}

# figures of one run
test mirror-2.1 {the ratio and the margin follow from the figures} -body {
    set figures [snmdl::bias_study::derive {unit_ua 50 unit_n_ua 45 vsd 0.6 vdsat 0.45}]
    list [format %.1f [dict get $figures ratio_pct]] [format %.3f [dict get $figures margin_v]]
} -result {90.0 0.150}

test mirror-2.2 {a missing figure fails} -body {
    snmdl::bias_study::derive {unit_ua 50 unit_n_ua 45 vsd 0.6}
} -returnCodes error -result {no figure vdsat}

test mirror-2.3 {a garbled figure fails} -body {
    snmdl::bias_study::derive {unit_ua 50 unit_n_ua 4x5 vsd 0.6 vdsat 0.45}
} -returnCodes error -result {figure unit_n_ua is not a number: '4x5'}

test mirror-2.4 {a zero PMOS current fails} -body {
    snmdl::bias_study::derive {unit_ua 0 unit_n_ua 45 vsd 0.6 vdsat 0.45}
} -returnCodes error -result {figure unit_ua is not positive (0)}

test mirror-2.5 {a negative V_SD, from a device the wrong way round, fails} -body {
    snmdl::bias_study::derive {unit_ua 50 unit_n_ua 45 vsd -0.6 vdsat 0.45}
} -returnCodes error -result {figure vsd is not positive (-0.6)}

# the MND pick: fewest fingers with a positive margin and guard
test mirror-3.1 {the fewest fingers that hold are picked, in either order} -body {
    list [snmdl::bias_study::pick_diode {2 {-0.01 {}} 3 {0.01 -0.002} 4 {0.03 0.004} 5 {0.05 {}}}] \
        [snmdl::bias_study::pick_diode {5 {0.05 {}} 4 {0.03 0.004} 3 {0.01 -0.002} 2 {-0.01 {}}}]
} -result {4 4}

test mirror-3.2 {a guard just below zero or a margin of zero is not enough} -body {
    list [snmdl::bias_study::pick_diode {3 {0.02 -0.0001} 4 {0.03 0.0001}}] \
        [snmdl::bias_study::pick_diode {3 {0 0.01} 4 {0.03 0.0001}}]
} -result {4 4}

test mirror-3.3 {a count whose guard was not run is passed over} -body {
    snmdl::bias_study::pick_diode {3 {0.02 {}} 4 {0.03 0.001}}
} -result 4

test mirror-3.4 {no count that holds fails} -body {
    snmdl::bias_study::pick_diode {3 {-0.02 {}} 4 {0.01 -0.001}}
} -returnCodes error -result {no count of MND fingers keeps MPM saturated with its mismatch guard}

test mirror-3.5 {a garbled margin fails} -body {
    snmdl::bias_study::pick_diode {3 {0.0x2 {}}}
} -returnCodes error -result {3 fingers: '0.0x2' is not a number}

# the injector pick: the span centred nearest 100%, all within 10%
test mirror-4.1 {the centred width is picked, in either order} -body {
    list [snmdl::bias_study::pick_injector {1.6 {94 98} 1.7 {99 103} 1.8 {104 108}} 10.0] \
        [snmdl::bias_study::pick_injector {1.8 {104 108} 1.7 {99 103} 1.6 {94 98}} 10.0]
} -result {1.7 1.7}

test mirror-4.2 {a width just past the tolerance at one corner is passed over} -body {
    snmdl::bias_study::pick_injector {1.6 {90.5 99.5} 1.7 {96 110.01}} 10.0
} -result 1.6

test mirror-4.3 {a width just past the tolerance below is passed over} -body {
    snmdl::bias_study::pick_injector {1.6 {89.99 100} 1.7 {100 109.9}} 10.0
} -result 1.7

test mirror-4.4 {of two widths centred alike the narrower wins, in either order} -body {
    list [snmdl::bias_study::pick_injector {1.7 {98 102} 1.6 {97 103}} 10.0] \
        [snmdl::bias_study::pick_injector {1.6 {97 103} 1.7 {98 102}} 10.0]
} -result {1.6 1.6}

test mirror-4.5 {no width within the tolerance fails} -body {
    snmdl::bias_study::pick_injector {1.6 {85 95} 1.7 {105 115}} 10.0
} -returnCodes error -result {no nn_buf injector width keeps the NMOS current within 10.0%}

test mirror-4.6 {a width without figures fails} -body {
    snmdl::bias_study::pick_injector {1.6 {}} 10.0
} -returnCodes error -result {width 1.6 has no figures}

test mirror-4.7 {a garbled figure fails} -body {
    snmdl::bias_study::pick_injector {1.6 {98 1o2}} 10.0
} -returnCodes error -result {width 1.6: '1o2' is not a number}

# the schematic with resized devices
test mirror-5.1 {a resized device becomes its fingers, the rest kit calls} -body {
    snmdl::bias_study::schematic [file join $cases cell.cdl] {MND {0.6 0.2 3}}
} -result [join {
    {* Test input for tests/mirror.test: a bias cell in the form of cells/inj_bias.cdl}
    {.SUBCKT inj_bias VBP VBN VDD VSS}
    {XR0 VBP VSS VDD rppd w=0.5u l=3.75u}
    {XMPD VBP VBP VDD VDD sg13_lv_pmos w=2.0u l=0.25u}
    {XMPM VBN VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u}
    {XMND_0 VBN VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u}
    {XMND_1 VBN VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u}
    {XMND_2 VBN VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u}
    {.ENDS}
    {} {}} \n]

test mirror-5.2 {a device that the cell lacks fails} -body {
    snmdl::bias_study::schematic [file join $cases cell.cdl] {MI0 {0.6 0.2 3}}
} -returnCodes error -match glob -result {*cell.cdl has no device MI0}

test mirror-5.3 {a device without its length fails} -body {
    snmdl::bias_study::schematic [file join $cases no_size.cdl] {MND {0.6 0.2 3}}
} -returnCodes error -match glob -result {*no_size.cdl: MND has no w= and l=}

test mirror-5.4 {a garbled finger count fails} -body {
    snmdl::bias_study::schematic [file join $cases cell.cdl] {MND {0.6 0.2 0}}
} -returnCodes error -result {MND: '0' is no count of fingers}

test mirror-5.5 {a missing file fails} -body {
    snmdl::bias_study::schematic [file join $cases nokit.cdl] {}
} -returnCodes error -match glob -result {couldn't open *nokit.cdl*}

# the mirror device of an extracted bias cell
test mirror-6.1 {the mirror device is found with its drain and source either way round} -body {
    list [snmdl::bias_study::mirror [file join $cases one_mirror.spice]] \
        [snmdl::bias_study::mirror [file join $cases cell.cdl]]
} -result {X4 MPM}

test mirror-6.2 {two PMOS from VDD to VBN fail} -body {
    snmdl::bias_study::mirror [file join $cases two_mirrors.spice]
} -returnCodes error -match glob -result {*two_mirrors.spice: 2 PMOS devices from VDD to VBN with their gate on VBP, expected one}

test mirror-6.3 {a missing netlist fails} -body {
    snmdl::bias_study::mirror [file join $cases nokit.spice]
} -returnCodes error -match glob -result {no netlist *nokit.spice}

test mirror-6.4 {a PMOS on VBN with its gate elsewhere is no mirror} -body {
    snmdl::bias_study::mirror [file join $cases wrong_gate.spice]
} -returnCodes error -match glob -result {*wrong_gate.spice: 0 PMOS devices*}

test mirror-7.1 {the drawn MND and nn_buf injector match the study's picks} -body {
    list [snmdl::bias_study::drawn_misses inj_bias {diode_n_finger_w 0.6 diode_n_w 2.4 diode_n_l 0.2}] \
        [snmdl::bias_study::drawn_misses nn_buf {injector_w 2.04 injector_l 0.2}]
} -result {{} {}}

test mirror-7.2 {a pick that the library is not drawn with is a miss} -body {
    snmdl::bias_study::drawn_misses nn_buf {injector_w 2.1 injector_l 0.2}
} -result {{the sweep has injector_w 2.1 um for nn_buf, but the library cell is drawn with 2.04 um}}

cleanupTests
