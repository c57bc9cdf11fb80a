# snmdl::chain: readers, decks, the table and a short run on extracted netlists
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases chain]
source [file join $root tcl bench chain.tcl]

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

# figure reader
test chain-1.1 {static figures are read} -body {
    dict get [snmdl::chain::figures static [case static.out]] static_low_a
} -result 4.62374e-5

test chain-1.2 {delay figures are read, the measure lines left alone} -body {
    set figures [snmdl::chain::figures delay [case delay.out]]
    list [dict size $figures] [dict get $figures rise_s] [dict get $figures out_at_input_v]
} -result {5 8.63581e-11 0.119526}

test chain-1.3 {rate figures are read} -body {
    dict get [snmdl::chain::figures rate [case rate.out]] out_max_v
} -result 1.20917

test chain-1.4 {hand figures are read} -body {
    dict get [snmdl::chain::figures hand [case hand.out]] node_charge_c
} -result 3.90779e-15

test chain-1.5 {a missing figure fails} -body {
    fails {snmdl::chain::figures delay [case delay_missing.out]}
} -result {figure fall_s was not printed}

test chain-1.6 {a doubled figure fails} -body {
    fails {snmdl::chain::figures delay [case delay_doubled.out]}
} -result {figure pair_rise_s printed twice}

test chain-1.7 {a figure with a unit stuck on fails} -body {
    fails {snmdl::chain::figures delay [case delay_unit.out]}
} -match glob -result {figure fall_s is not a number*}

test chain-1.8 {a nan figure fails} -body {
    fails {snmdl::chain::figures delay [case delay_nan.out]}
} -match glob -result {figure fall_s is not a number*}

test chain-1.9 {a zero delay fails} -body {
    fails {snmdl::chain::figures delay [case delay_zero.out]}
} -result {delay rise_s is 0.0, not positive}

test chain-1.10 {a negative pair delay fails} -body {
    fails {snmdl::chain::figures delay [case delay_negative.out]}
} -result {delay pair_fall_s is -1.79265e-10, not positive}

test chain-1.11 {the smallest positive delay passes} -body {
    dict get [snmdl::chain::figures delay [case delay_tiny.out]] rise_s
} -result 1e-18

test chain-1.12 {a negative node charge fails} -body {
    fails {snmdl::chain::figures hand [case hand_negative.out]}
} -result {node_charge_c is -3.90779e-15, not positive}

test chain-1.13 {an unknown deck kind fails} -body {
    fails {snmdl::chain::figures ac [case delay.out]}
} -result {unknown deck kind 'ac'}

test chain-1.14 {a figure of another kind's output is missing} -body {
    fails {snmdl::chain::figures rate [case static.out]}
} -result {figure supply_a was not printed}

# full swing at 1.2 V: the highest low and the lowest high decide
test chain-2.1 {both nodes within the rail bands} -body {
    snmdl::chain::full_swing 1.2 {0.03 0.05} {1.19 1.2}
} -result 1

test chain-2.2 {the higher low decides, given first} -body {
    snmdl::chain::full_swing 1.2 {0.2 0.05} {1.19 1.2}
} -result 0

test chain-2.3 {the higher low decides, given last} -body {
    snmdl::chain::full_swing 1.2 {0.05 0.2} {1.19 1.2}
} -result 0

test chain-2.4 {the lower high decides, given first} -body {
    snmdl::chain::full_swing 1.2 {0.03 0.05} {1.0 1.19}
} -result 0

test chain-2.5 {the lower high decides, given last} -body {
    snmdl::chain::full_swing 1.2 {0.03 0.05} {1.19 1.0}
} -result 0

test chain-2.6 {a low on the band edge passes} -body {
    snmdl::chain::full_swing 1.2 {0.03 0.12} {1.19 1.2}
} -result 1

test chain-2.7 {a low just past the band fails} -body {
    snmdl::chain::full_swing 1.2 {0.03 0.1201} {1.19 1.2}
} -result 0

test chain-2.8 {a high on the band edge passes} -body {
    snmdl::chain::full_swing 1.2 {0.03 0.05} {1.08 1.2}
} -result 1

test chain-2.9 {a high just past the band fails} -body {
    snmdl::chain::full_swing 1.2 {0.03 0.05} {1.0799 1.2}
} -result 0

test chain-2.10 {no levels fail} -body {
    fails {snmdl::chain::full_swing 1.2 {} {1.2}}
} -result {full swing needs at least one low and one high}

# hand figure over measurement within a factor of 2
foreach {id ratio result} {1 1.0 1  2 2.0 1  3 2.001 0  4 0.5 1  5 0.4999 0} {
    test chain-3.$id "ratio $ratio" -body {
        snmdl::chain::agrees $ratio
    } -result $result
}

test chain-3.6 {a garbled ratio fails} -body {
    fails {snmdl::chain::agrees 1.0x}
} -result {ratio '1.0x' is not a positive number}

test chain-3.7 {a zero ratio fails} -body {
    fails {snmdl::chain::agrees 0}
} -result {ratio '0' is not a positive number}

# the measured rise between the two hand figures, given in either order
foreach {id value a b result} {1 86 90 76 1  2 86 76 90 1  3 95 90 76 0  4 95 76 90 0  5 70 90 76 0  6 70 76 90 0} {
    test chain-3.[expr {$id + 7}] "$value between $a and $b" -body {
        snmdl::chain::between $value $a $b
    } -result $result
}

# netlist readers
test chain-4.1 {ports in order, continuation joined} -body {
    snmdl::spice::ports [file join $cases cell.spice] mdl_cell
} -result {A VBP Y0 Y1 VDD VSS}

test chain-4.2 {a cell in capitals is found} -body {
    snmdl::spice::ports [file join $cases cell.spice] kit_cell
} -result {Y A VDD VSS}

test chain-4.3 {a cell defined twice fails} -body {
    fails {snmdl::spice::ports [file join $cases twice.spice] mdl_cell}
} -match glob -result {*defines subcircuit mdl_cell 2 times, expected once}

test chain-4.4 {a cell without .ends fails} -body {
    fails {snmdl::spice::ports [file join $cases noends.spice] mdl_cell}
} -match glob -result {*subcircuit mdl_cell has no .ends}

test chain-4.5 {a cell the file lacks fails} -body {
    fails {snmdl::spice::ports [file join $cases cell.spice] nokit_inv}
} -match glob -result {*defines subcircuit nokit_inv 0 times, expected once}

test chain-4.6 {a missing netlist fails} -body {
    fails {snmdl::spice::ports [file join $cases none.spice] mdl_cell}
} -match glob -result {no netlist *none.spice}

test chain-4.7 {a parameter on the subcircuit line fails} -body {
    fails {snmdl::spice::ports [file join $cases param.spice] mdl_cell}
} -match glob -result {*has a parameter (w=1u)}

test chain-4.8 {capacitors on a port are summed, a continued one too} -body {
    format %.4g [snmdl::chain::wirecap [file join $cases cell.spice] mdl_cell A]
} -result 5.25e-16

test chain-4.9 {a capacitor value with a unit fails} -body {
    fails {snmdl::chain::wirecap [file join $cases badcap.spice] mdl_cell A}
} -match glob -result {*capacitor line not understood: Cw0 A VSS 0.4f}

test chain-4.10 {devices counted by model and size} -body {
    snmdl::chain::devices [file join $cases cell.spice] mdl_cell
} -result {{2 sg13_lv_nmos w=1u l=0.13u} {1 sg13_lv_pmos w=0.5u l=0.13u}}

test chain-4.11 {drains in order of their number} -body {
    snmdl::chain::drains {A Y10 Y2 VBP Y0 YM Y1}
} -result {Y0 Y1 Y2 Y10}

# LEF size
test chain-5.1 {the size of the first macro} -body {
    snmdl::chain::size [file join $cases cells.lef] mdl_cell
} -result {6.720 3.780}

test chain-5.2 {the size of the second macro} -body {
    snmdl::chain::size [file join $cases cells.lef] kit_cell
} -result {1.44 3.78}

test chain-5.3 {a macro without SIZE fails} -body {
    fails {snmdl::chain::size [file join $cases nosize.lef] kit_cell}
} -match glob -result {*0 SIZE lines for macro kit_cell, expected one}

test chain-5.4 {a garbled SIZE fails} -body {
    fails {snmdl::chain::size [file join $cases badsize.lef] mdl_cell}
} -match glob -result {*SIZE of mdl_cell not understood: SIZE 6.720 3.780 ;}

test chain-5.5 {two SIZE lines fail} -body {
    fails {snmdl::chain::size [file join $cases twice.lef] kit_cell}
} -match glob -result {*2 SIZE lines for macro kit_cell, expected one}

test chain-5.6 {a missing macro fails} -body {
    fails {snmdl::chain::size [file join $cases cells.lef] nokit_inv}
} -match glob -result {*0 SIZE lines for macro nokit_inv, expected one}

# decks, from the hand-written cells
set decks [file join $root build test chain decks]
file mkdir $decks
foreach name {mdl_cell kit_cell bias_cell} {
    file copy -force [file join $cases cell.spice] [file join $decks $name.spice]
}
file copy -force [file join $cases mixed.spice] [file join $decks pn_inv1.spice]
set mdl [dict create cell mdl_cell bias bias_cell folder $decks load pn_all]

proc lines {deck pattern} {
    llength [lsearch -all -regexp [split $deck \n] $pattern]
}

# instances of cell, wires, instances on VDDM, and what line 2 says
proc shape {setup} {
    set setup [dict replace $setup folder $::decks]
    set deck [snmdl::chain::deck delay $setup tt]
    list [lines $deck " [dict get $setup cell]\$"] [lines $deck {^cw_}] \
        [lines $deck { VDDM .*[a-z_]+$}] [lindex [split $deck \n] 1] [lines $deck {m=}]
}

test chain-6.1 {every drain loaded: a side-load pn_inv1 on each other drain, and a unit on its drain} -body {
    set setup [dict create cell mdl_cell bias bias_cell load pn_all]
    set deck [snmdl::chain::deck delay [dict replace $setup folder $decks] tt]
    list {*}[shape $setup] [lines $deck { pn_inv1$}] \
        [lines $deck {^x[1-6]_1 s[1-6]_y1 VBP d[1-6]_1_y VDD 0 pn_inv1$}] \
        [lines $deck {^xu[1-6]_1_y d[1-6]_1_y VBP open_u[1-6]_1_y_y VDD 0 pn_inv1$}]
} -result {7 18 1 {* Written by snmdl::chain::deck (tcl/bench/chain.tcl)} 0 12 6 6}

test chain-6.15 {every drain loaded by its own cell: side loads of the same cell, drains open} -body {
    shape [dict create cell mdl_cell bias bias_cell load pn_own]
} -result {13 12 1 {* Written by snmdl::chain::deck (tcl/bench/chain.tcl)} 0}

test chain-6.16 {make compare runs the setups that a ratio names, pn_own not among them} -body {
    snmdl::chain::compared
} -result {inv1_fo1 pn_fo1 pn_all kit_fo1 kit_fo4 aoi_fo1 kit_aoi_fo1 nn_mixed kit_mixed}

test chain-6.2 {fan-out 1 leaves the other drains open} -body {
    shape [dict create cell mdl_cell bias bias_cell load pn_fo1]
} -result {7 6 1 {* Written by snmdl::chain::deck (tcl/bench/chain.tcl)} 0}

test chain-6.3 {kit fan-out 4: three side loads on each output net} -body {
    shape [dict create cell kit_cell load kit_fo4]
} -result {25 6 1 {* Written by snmdl::chain::deck (tcl/bench/chain.tcl)} 0}

test chain-6.4 {an MDL chain has one bias instance} -body {
    set deck [snmdl::chain::deck static [dict replace $mdl load pn_fo1] tt]
    lines $deck {^xbias .* bias_cell$}
} -result 1

test chain-6.5 {an unknown load fails} -body {
    fails {snmdl::chain::deck delay [dict replace $mdl load pn_fo2] tt}
} -result {unknown load 'pn_fo2', expected one of: inv1_fo1 pn_fo1 pn_all pn_own kit_fo1 kit_fo4 aoi_fo1 kit_aoi_fo1 nn_mixed kit_mixed}

test chain-6.6 {an unknown deck kind fails} -body {
    fails {snmdl::chain::deck ac $mdl tt}
} -result {unknown deck kind 'ac', expected one of: static delay rate hand}

test chain-6.7 {a rate that is no number fails} -body {
    fails {snmdl::chain::deck rate $mdl tt fast}
} -result {a rate deck takes one rate in Hz, not 'fast'}

test chain-6.8 {a rate of zero fails} -body {
    fails {snmdl::chain::deck rate $mdl tt 0}
} -result {a rate deck takes one rate in Hz, not '0'}

test chain-6.9 {a low rate gives a deck} -body {
    lines [snmdl::chain::deck rate $mdl tt 1e6] {^vin n0 0 pulse\(0 1.2 0 }
} -result 1

test chain-6.10 {a kit cell as an MDL load fails} -body {
    fails {snmdl::chain::deck delay [dict replace $mdl cell kit_cell] tt}
} -result {kit_cell has no port VBP}

test chain-6.11 {a missing netlist fails} -body {
    fails {snmdl::chain::variant_delay [file join $root build test chain none] tt [file join $cases none] -cell nokit_inv}
} -match glob -result {no netlist *nokit_inv.spice}

test chain-6.12 {an unknown option of variant_delay fails} -body {
    fails {snmdl::chain::variant_delay [file join $root build test chain none] tt $cases -drains 4}
} -result {snmdl::chain::variant_delay: unknown option '-drains'}

test chain-6.13 {an unknown corner fails} -body {
    fails {snmdl::chain::deck delay $mdl nokit}
} -match glob -result {unknown corner 'nokit'*}

test chain-6.14 {the averaging window is whole periods} -body {
    lmap rate {1e9 5e9 3e9 0.3e9} {
        lmap time [snmdl::chain::window $rate] {format %.4g [expr {$time * 1e9}]}
    }
} -result {{2 4} {2 4} {2 4} {3.333 6.667}}

# table and document
set row [case row.txt]
set hand [case hand.txt]
set rows {}
foreach load {pn_fo1 pn_all kit_fo1 kit_fo4} {
    set cell [expr {[string match pn* $load] ? "pn_inv4" : "sg13g2_inv_1"}]
    lappend rows [dict merge [dict create cell $cell load $load corner tt] $row]
}
set info [dict create command {tclsh tcl/bench/chain.tcl a b c} commit abc1234 changes {} \
    netlists a ngspice ngspice-45 cell pn_inv4 kit sg13g2_inv_1 bias inj_bias corners tt \
    devices {pn_inv4 {{4 sg13_lv_nmos w=1u l=0.13u} {1 sg13_lv_pmos w=0.5u l=0.13u}}}]
set areas [dict create pn_inv4 {6.720 3.780 lef/pn_inv4.lef} sg13g2_inv_1 {1.44 3.78 kit}]

test chain-7.1 {a complete table has a line a row} -body {
    lassign [snmdl::chain::tables $rows] delays powers
    list [llength [split $delays \n]] [llength [split $powers \n]] \
        [string match {*| 86.3 | 93.2 | 89.7 |*} $delays]
} -result {6 6 1}

test chain-7.2 {a run short of full swing shows its node ranges, not its power} -body {
    lassign [snmdl::chain::tables $rows] delays powers
    list [string match {*| 42.6 | no full swing (input 0.03 to 0.04 V, output 1.20 to 1.20 V) | 3.83 |*} $powers] \
        [string match *55.5* $powers]
} -result {1 0}

test chain-7.3 {no full swing at 1 GHz leaves no PDP} -body {
    set short [lreplace $rows 0 0 [dict replace [lindex $rows 0] swing_1ghz 0]]
    lassign [snmdl::chain::tables $short] delays powers
    lindex [split $powers \n] 2
} -match glob -result {*no full swing (input 0.03 to 1.19 V, output 0.04 to 1.21 V) | no full swing (input 0.03 to 0.04 V, output 1.20 to 1.20 V) | no full swing | no full swing | no full swing | no full swing |}

# power at the activity rate from the 1 GHz energy a cycle
proc activity_of {power static swing} {
    snmdl::chain::activity [dict create power_1ghz_uw $power static_mean_a $static swing_1ghz $swing \
        mean_ps 50.0] 1.2 1e9
}

test chain-7.7 {the activity power is the static power plus five cycles' energy} -body {
    dict map {key value} [activity_of 40.0 10e-6 1] {format %.4f $value}
} -result {cycle_fj 28.0000 activity_uw 152.0000 activity_pdp_fj 7.6000}

test chain-7.8 {a 1 GHz run at the static power gives no cycle energy} -body {
    dict get [activity_of 12.0 10e-6 1] cycle_fj
} -result 0.0

test chain-7.9 {a 1 GHz run just below the static power fails} -body {
    fails {activity_of 11.999 10e-6 1}
} -result {the 1 GHz run gives 11.999 uW, below the static 12 uW}

test chain-7.10 {a run short of full swing gives no activity power} -body {
    activity_of 40.0 10e-6 0
} -result {}

test chain-7.11 {a row that swung at 1 GHz but has no activity power is refused} -body {
    fails {snmdl::chain::tables [lreplace $rows 0 0 [dict remove [lindex $rows 0] activity_uw]]}
} -result {table: pn_inv4 pn_fo1 tt has no figure activity_uw}

test chain-7.12 {a row whose 5 GHz run reached full swing is compared with its activity power} -body {
    snmdl::chain::activity_checks [list [lindex $rows 0] [dict replace [lindex $rows 2] swing_5ghz 1]]
} -result {{sg13g2_inv_1, fan-out 1, at tt: 55.5 uW in the run, 102.2 uW from the energy a cycle}}

test chain-7.4 {a missing figure is refused} -body {
    fails {snmdl::chain::tables [lreplace $rows 1 1 [dict remove [lindex $rows 1] static_high_a]]}
} -result {table: pn_inv4 pn_all tt has no figure static_high_a}

test chain-7.5 {a missing swing figure is refused} -body {
    fails {snmdl::chain::tables [lreplace $rows 3 3 [dict remove [lindex $rows 3] swing_5ghz]]}
} -result {table: sg13g2_inv_1 kit_fo4 tt has no figure swing_5ghz}

test chain-7.6 {a garbled figure is refused} -body {
    fails {snmdl::chain::tables [lreplace $rows 2 2 [dict replace [lindex $rows 2] mean_ps 26.2ps]]}
} -result {table: figure mean_ps of sg13g2_inv_1 kit_fo1 is not a number: '26.2ps'}

test chain-7.7 {no rows are refused} -body {
    fails {snmdl::chain::tables {}}
} -result {table: no results}

test chain-7.8 {the document holds every section and the ratio} -body {
    set text [snmdl::chain::document $info $rows $areas $hand]
    list [string match "<!-- Written by snmdl::chain::document*" $text] \
        [regexp -all -line {^## } $text] \
        [string match {*| `pn_inv4` with every drain loaded over sg13g2_inv_1 at fan-out 4 | 1.00 |*} $text] \
        [string match {*at commit abc1234, and the working tree was clean.*} $text] \
        [string match "*## Misses\n\nNone.*" $text]
} -result {1 7 1 1 1}

test chain-7.9 {a hand figure off by more than the factor is listed as a miss} -body {
    set text [snmdl::chain::document $info $rows $areas [dict replace $hand ratio 2.3 agrees 0]]
    string match "*## Misses\n\n- The hand figure for the rise is 2.30 times*" $text
} -result 1

test chain-7.10 {a hand figure without its current is refused} -body {
    fails {snmdl::chain::document $info $rows $areas [dict remove $hand current_ua]}
} -result {document: the hand figure has no current_ua}

test chain-7.11 {a corner without the fan-out 4 row is refused} -body {
    fails {snmdl::chain::document $info [lrange $rows 0 2] $areas $hand}
} -result {table: 0 results for kit_fo4 at tt, expected one}

test chain-7.12 {a dirty tree is named} -body {
    set text [snmdl::chain::document [dict replace $info changes {a.tcl b.tcl}] $rows $areas $hand]
    string match {*uncommitted changes in a.tcl, b.tcl.*} $text
} -result 1

test chain-7.13 {values with an SI prefix} -body {
    lmap value {4.62374e-5 1.6452e-10 4.5e-11 0.000123044 -2e-9 0 1.0} {snmdl::chain::si $value A}
} -result {{46.2 uA} {165 pA} {45.0 pA} {123 uA} {-2.00 nA} {0 A} {1.00 A}}

test chain-7.14 {a sentence of one, two and three items} -body {
    list [snmdl::chain::sentence a] [snmdl::chain::sentence {a b}] [snmdl::chain::sentence {a b c}]
} -result {a {a and b} {a, b and c}}

test chain-7.15 {a hand figure from a low level above 50% is refused} -body {
    fails {snmdl::chain::hand $mdl tt [file join $decks hand] {low_v 0.61 rise_ps 80 out_at_input_v 0.1}}
} -result {hand figure: the low level 0.61 V is not below 50% of VDD}

test chain-7.16 {the mean is half the pair delay over both edges} -body {
    snmdl::chain::picoseconds {rise_s 80e-12 fall_s 90e-12 pair_rise_s 170e-12 pair_fall_s 190e-12}
} -result {rise_ps 80.0 fall_ps 90.0 mean_ps 90.0}

# held inputs in the static figures
test chain-1.15 {the current of the inputs held low is read} -body {
    dict get [snmdl::chain::figures static [case static_held.out]] held_a
} -result 0.000116197

test chain-1.16 {a static run without the held current fails} -body {
    fails {snmdl::chain::figures static [case static_noheld.out]}
} -result {figure held_a was not printed}

test chain-1.17 {a held current with a unit stuck on fails} -body {
    fails {snmdl::chain::figures static [case static_heldunit.out]}
} -match glob -result {figure held_a is not a number*}

# mixed and AOI chains, from the hand-written stand-ins
set mixed [file join $root build test chain mixed]
file mkdir $mixed
foreach name {nn_buf sg13g2_inv_1 pn_inv4 pn_inv1 sg13g2_a22oi_1 inj_bias a_less y_less} {
    file copy -force [file join $cases mixed.spice] [file join $mixed $name.spice]
}
file copy -force [file join $cases pn_aoi22.spice] [file join $mixed pn_aoi22.spice]

proc mixed {load cell {kind static} args} {
    snmdl::chain::deck $kind [dict create cell $cell bias inj_bias folder $::mixed load $load] tt {*}$args
}

# a setup added to the table for one test, removed again after it
proc with_load {load spec script} {
    dict set snmdl::chain::loads $load $spec
    try {
        uplevel 1 $script
    } finally {
        dict unset snmdl::chain::loads $load
    }
}

test chain-9.1 {NN chain: inverters and nn_buf alternate, a receiving pn_inv1 on every nn_buf output, its drain on a unit} -body {
    set deck [mixed nn_mixed nn_buf]
    list [lines $deck { sg13g2_inv_1$}] [lines $deck { nn_buf$}] [lines $deck {^xr([246]) n\1 VBP dr\1_y VDD 0 pn_inv1$}] \
        [lines $deck {^xur([246])_y dr\1_y VBP open_ur\1_y_y VDD 0 pn_inv1$}] \
        [lines $deck {^x[1357] }] [lines $deck {^cw_}] [lines $deck {^cw_dr[246]_y }]
} -result {4 3 3 3 4 9 3}

test chain-9.2 {NN chain: Y1 of every nn_buf is open and the bias gives VBP and VBN} -body {
    set deck [mixed nn_mixed nn_buf]
    list [lines $deck {^x[246] \S+ VBN n[246] open_[246]_y1 }] [lines $deck {^xbias VBP VBN VDDB 0 inj_bias$}]
} -result {3 1}

test chain-9.3 {NN chain: the middle nn_buf takes its input through vim, added to its supply} -body {
    set deck [mixed nn_mixed nn_buf]
    list [lines $deck {^vim n3 m_in 0$}] [lines $deck {^x4 m_in VBN n4 \S+ VDDM 0 nn_buf$}] \
        [lines $deck {^let i_high = -i\(vddm\) \+ i\(vim\)$}] [lines $deck {^let i_low = -i\(vddm\) \+ i\(vim\)$}]
} -result {1 1 1 1}

test chain-9.4 {NN chain: the rate deck adds the mean input current} -body {
    set deck [mixed nn_mixed nn_buf rate 1e9]
    list [lines $deck {^meas tran i_input avg i\(vim\) }] [lines $deck {^let i_supply = -i_avg \+ i_input$}]
} -result {1 1}

test chain-9.5 {kit in place of nn_buf: the same nets, no vim} -body {
    set deck [mixed kit_mixed sg13g2_inv_1 rate 1e9]
    list [lines $deck { sg13g2_inv_1$}] [lines $deck {^xr([246]) n\1 VBP dr\1_y VDD 0 pn_inv1$}] \
        [lines $deck {^xur([246])_y dr\1_y VBP open_ur\1_y_y VDD 0 pn_inv1$}] [lines $deck {vim}] \
        [lines $deck {^x4 n4 n3 VDDM 0 sg13g2_inv_1$}] [lines $deck {^let i_supply = -i_avg$}]
} -result {7 3 3 0 1 1}

test chain-9.6 {pn_aoi22: B open, C and D held low, those of the middle stage on their own source} -body {
    set deck [mixed aoi_fo1 pn_aoi22]
    list [lines $deck {^x[1-7] n[0-6] open_[1-7]_b held held VBP \S+ VDD 0 pn_aoi22$}] \
        [lines $deck {^x4 n3 open_4_b held_m held_m VBP n4 VDDM 0 pn_aoi22$}] \
        [lines $deck {^vheld held 0 0$}] [lines $deck {^vheldm held_m 0 0$}] [lines $deck {^let i_held = i\(vheldm\)$}]
} -result {6 1 1 1 1}

test chain-9.7 {sg13g2_a22oi_1: A1 switches, A2 on VDD, B1 and B2 held low} -body {
    set deck [mixed kit_aoi_fo1 sg13g2_a22oi_1]
    list [lines $deck {^x[1-6] n[1-6] n[0-5] VDD held held VDD 0 sg13g2_a22oi_1$}] \
        [lines $deck {^x4 n4 n3 VDD held_m held_m VDDM 0 sg13g2_a22oi_1$}] [lines $deck {^xbias}]
} -result {5 1 0}

test chain-9.8 {a chain without held inputs prints a held current of 0} -body {
    lines [snmdl::chain::deck static $mdl tt] {^let i_held = 0$}
} -result 1

test chain-9.9 {a held input the cell lacks fails} -body {
    with_load test_held {cell pn_aoi22 chain {{bias VBP held {E low}}}} {
        fails {mixed test_held pn_aoi22}
    }
} -result {pn_aoi22 has no port E}

test chain-9.10 {a garbled held level fails} -body {
    with_load test_held {cell pn_aoi22 chain {{bias VBP held {C 0}}}} {
        fails {mixed test_held pn_aoi22}
    }
} -result {pn_aoi22: input C is held '0', not high or low}

test chain-9.11 {a switching input the cell lacks fails} -body {
    with_load test_in {cell a_less chain {{}}} {
        fails {mixed test_in a_less}
    }
} -result {a_less has no port A}

test chain-9.12 {a receiver without input A fails} -body {
    with_load test_rx {cell nn_buf chain {{cell sg13g2_inv_1} {receiver a_less}}} {
        fails {mixed test_rx nn_buf}
    }
} -result {a_less has no port A}

test chain-9.13 {an output port the cell lacks fails} -body {
    with_load test_out {cell nn_buf chain {{cell sg13g2_inv_1} {out Y}}} {
        fails {mixed test_out nn_buf}
    }
} -result {nn_buf has no port Y}

# the measured cell must fall on stage 4: roles repeat from stage 1
foreach {id chain result} {
    1 {{cell sg13g2_inv_1} {}}                                   ok
    2 {{} {cell sg13g2_inv_1}}                                   fails
    3 {{} {cell sg13g2_inv_1} {cell sg13g2_inv_1}}               ok
    4 {{cell sg13g2_inv_1} {} {cell sg13g2_inv_1}}               fails
    5 {{cell sg13g2_inv_1} {cell sg13g2_inv_1} {cell sg13g2_inv_1} {}} ok
    6 {{} {cell sg13g2_inv_1} {cell sg13g2_inv_1} {cell sg13g2_inv_1}} fails
} {
    test chain-9.[expr {$id + 13}] "roles $chain" -body {
        with_load test_roles [list cell sg13g2_inv_1 chain $chain] {
            fails {mixed test_roles sg13g2_inv_1}
        }
    } -result [expr {$result eq "ok" ? "no error" : "load test_roles: stage 4 is not sg13g2_inv_1"}]
}

test chain-9.20 {a load without stages fails} -body {
    with_load test_none {cell sg13g2_inv_1 chain {}} {
        fails {mixed test_none sg13g2_inv_1}
    }
} -result {load test_none has no stages}

test chain-9.21 {the held levels of a setup} -body {
    list [snmdl::chain::held_levels kit_aoi_fo1] [snmdl::chain::held_levels pn_all]
} -result {{high low low} {}}

test chain-9.22 {the mean of the stage's own edges} -body {
    dict map {name value} [snmdl::chain::picoseconds {rise_s 60e-12 fall_s 70e-12 pair_rise_s 170e-12 pair_fall_s 190e-12} edges] {
        format %.3f $value
    }
} -result {rise_ps 60.000 fall_ps 70.000 mean_ps 65.000}

test chain-9.23 {an unknown mean fails} -body {
    fails {snmdl::chain::picoseconds {rise_s 60e-12 fall_s 70e-12 pair_rise_s 170e-12 pair_fall_s 190e-12} stage}
} -result {unknown mean 'stage', expected pair or edges}

test chain-9.24 {the hand figure refuses a chain of a cell without drains} -body {
    fails {snmdl::chain::deck hand [dict create cell pn_aoi22 bias inj_bias folder $mixed load aoi_fo1] tt 0.07 40e-12}
} -result {the hand figure is for PN loads only}

test chain-9.26 {pn_inv1 at fan-out 1: each Y on the next input, stage 4 on VDDM} -body {
    set deck [mixed inv1_fo1 pn_inv1]
    list [lines $deck { pn_inv1$}] [lines $deck {^x([1-6]) n\d VBP n\1 VDD 0 pn_inv1$}] \
        [lines $deck {^x4 n3 VBP n4 VDDM 0 pn_inv1$}] [lines $deck {^cw_}] [lines $deck {^xbias VBP open_bias_vbn VDDB 0 inj_bias$}]
} -result {7 5 1 6 1}

test chain-9.27 {a side-load cell without input A fails} -body {
    with_load test_side {cell pn_inv4 chain {{bias VBP side all side_cell a_less}}} {
        fails {mixed test_side pn_inv4}
    }
} -result {a_less has no port A}

test chain-9.28 {a unit without input A fails} -body {
    with_load test_unit {cell nn_buf chain {{cell sg13g2_inv_1} {bias VBN receiver pn_inv1 unit a_less}}} {
        fails {mixed test_unit nn_buf}
    }
} -result {a_less has no port A}

test chain-9.29 {a unit on a receiver without drains fails} -body {
    with_load test_unit {cell nn_buf chain {{cell sg13g2_inv_1} {bias VBN receiver y_less unit pn_inv1}}} {
        fails {mixed test_unit nn_buf}
    }
} -result {y_less has no drain Y0 ... or Y for the unit pn_inv1}

test chain-9.30 {a unit on side loads without drains fails} -body {
    with_load test_unit {cell pn_inv4 chain {{bias VBP side all side_cell y_less unit pn_inv1}}} {
        fails {mixed test_unit pn_inv4}
    }
} -result {y_less has no drain Y0 ... or Y for the unit pn_inv1}

test chain-9.31 {without a unit a receiver keeps its drain open} -body {
    with_load test_open {cell nn_buf chain {{cell sg13g2_inv_1} {bias VBN receiver pn_inv1}}} {
        set deck [mixed test_open nn_buf]
    }
    list [lines $deck {^xr([246]) n\1 VBP open_r\1_y VDD 0 pn_inv1$}] [lines $deck {^xu}] [lines $deck {^cw_}]
} -result {3 0 6}

test chain-9.32 {a unit on side loads of the stage's own cell takes each of their drains} -body {
    with_load test_own {cell pn_inv4 chain {{bias VBP side all unit pn_inv1}}} {
        set deck [mixed test_own pn_inv4]
    }
    list [lines $deck {^x4_1 s4_y1 VBP d4_1_y0 d4_1_y1 d4_1_y2 d4_1_y3 VDD 0 pn_inv4$}] \
        [lines $deck {^xu[1-6]_[1-3]_y[0-3] d[1-6]_[1-3]_y[0-3] VBP \S+ VDD 0 pn_inv1$}]
} -result {1 72}

test chain-9.33 {hand deck of pn_all: the receiver's Y0 on a pn_inv4, its other drains on side-load pn_inv1 with units} -body {
    set deck [mixed pn_all pn_inv4 hand 0.07 40e-12]
    list [lines $deck {^xreceiver q VDD r1 r2 r3 r4 VDD 0 pn_inv4$}] [lines $deck {^xload1 r1 VBP .* pn_inv4$}] \
        [lines $deck {^xreceiver_[1-3] r[2-4] VBP dreceiver_[1-3]_y VDD 0 pn_inv1$}] \
        [lines $deck {^xureceiver_[1-3]_y dreceiver_[1-3]_y VBP \S+ VDD 0 pn_inv1$}] [lines $deck {^cw_}]
} -result {1 1 3 3 8}

test chain-9.34 {hand deck of pn_own: every drain of the receiver on its own cell} -body {
    set deck [mixed pn_own pn_inv4 hand 0.07 40e-12]
    list [lines $deck {^x(load1|receiver_[1-3]) r[1-4] VBP open_\S+ open_\S+ open_\S+ open_\S+ VDD 0 pn_inv4$}] \
        [lines $deck { pn_inv1$}] [lines $deck {^cw_}]
} -result {4 0 5}

test chain-9.35 {the hand figure refuses a chain whose stage 5 is another cell} -body {
    with_load test_hand {cell pn_inv4 chain {{bias VBP} {bias VBP} {bias VBP} {bias VBP} {cell pn_inv1 bias VBP}}} {
        fails {mixed test_hand pn_inv4 hand 0.07 40e-12}
    }
} -result {the hand figure needs stage 5 to be pn_inv4}

test chain-9.25 {compare refuses an unknown setup before any run} -body {
    fails {snmdl::chain::compare $mixed [file join $mixed run] [file join $mixed doc.md] -setups {pn_fo1 pn_fo2}}
} -result {unknown load 'pn_fo2', expected one of: inv1_fo1 pn_fo1 pn_all pn_own kit_fo1 kit_fo4 aoi_fo1 kit_aoi_fo1 nn_mixed kit_mixed}

# the document with every setup
set all {}
foreach load [dict keys $snmdl::chain::loads] {
    set cell [dict get $snmdl::chain::loads $load cell]
    foreach corner {tt ss} {
        lappend all [dict merge [dict create cell $cell load $load corner $corner] $row]
    }
}
set every [dict replace $info corners {tt ss}]

test chain-10.1 {every setup has a row in both tables and a ratio} -body {
    set text [snmdl::chain::document $every $all $areas $hand]
    list [regexp -all -line {^\| nn_buf \| between } $text] [regexp -all -line {^\| pn_aoi22 \| fan-out 1, A switching} $text] \
        [regexp -all -line {^\| sg13g2_a22oi_1 \| fan-out 1, A1 switching} $text] \
        [string match {*| `nn_buf` over sg13g2_inv_1 in its place | 1.00 | 1.00 |*} $text] \
        [string match {*| `pn_aoi22` over sg13g2_a22oi_1, both at fan-out 1 | 1.00 | 1.00 |*} $text] \
        [regexp -all -line {^### } $text] \
        [regexp -all -line {^\| pn_inv1 \| fan-out 1 \(Y to the next stage\) \| } $text] \
        [string match {*| `pn_inv1` over sg13g2_inv_1, both at fan-out 1 | 1.00 | 1.00 |*} $text]
} -result {4 4 4 1 1 4 4 1}

test chain-10.2 {the current of the held inputs is given for pn_aoi22 alone} -body {
    set text [snmdl::chain::document $every [lmap r $all {dict replace $r held_a 1.16e-4}] $areas $hand]
    list [regexp -all {the injectors of the inputs held low take 116 uA at tt and 116 uA at ss} $text] \
        [string match {*This page holds `pn_inv1` against sg13g2_inv_1, `pn_inv4` against sg13g2_inv_1, `pn_aoi22` against sg13g2_a22oi_1 and `nn_buf` against sg13g2_inv_1.*} $text]
} -result {1 1}

test chain-10.3 {pn_aoi22 without its kit row is refused} -body {
    fails {snmdl::chain::document $every [lsearch -all -inline -not -regexp $all {load kit_aoi_fo1}] $areas $hand}
} -result {table: 0 results for kit_aoi_fo1 at tt, expected one}

test chain-10.4 {the kit row without pn_aoi22 is refused} -body {
    fails {snmdl::chain::document $every [lsearch -all -inline -not -regexp $all {load aoi_fo1}] $areas $hand}
} -result {table: 0 results for aoi_fo1 at tt, expected one}

test chain-10.5 {without pn_all there is no hand figure, and nothing is missed} -body {
    set rows2 [lsearch -all -inline -not -regexp $all {load (pn_|inv1_|kit_fo)}]
    set text [snmdl::chain::document $every $rows2 $areas {}]
    list [regexp -all -line {^## } $text] [string match "*## Misses\n\nNone.*" $text] \
        [string match {*The `inj_bias` instance draws*} $text]
} -result {6 1 1}

# without pn_all the first MDL setup of the table gives the bias current
foreach {id order} {1 {} 2 -decreasing} {
    test chain-10.[expr {$id + 5}] "the bias current without pn_all, rows in [expr {$id == 1 ? "table" : "reverse"}] order" -body {
        set rows2 {}
        foreach r [lsearch -all -inline -not -regexp $all {load (pn_|inv1_|kit_fo)}] {
            switch -- [dict get $r load] {
                aoi_fo1 {dict set r bias_a 3e-4}
                nn_mixed {dict set r bias_a 4e-4}
            }
            lappend rows2 $r
        }
        if {$order ne ""} {
            set rows2 [lreverse $rows2]
        }
        string match {*draws 300 uA at * and 300 uA at * from its own supply*} [snmdl::chain::document $every $rows2 $areas {}]
    } -result 1
}

test chain-10.8 {the bias current is that of pn_all, whichever setup comes first} -body {
    set rows2 [lmap r $all {expr {[dict get $r load] eq "pn_all" ? [dict replace $r bias_a 2e-4] : $r}}]
    string match {*draws 200 uA at tt and 200 uA at ss from its own supply*} [snmdl::chain::document $every $rows2 $areas $hand]
} -result 1

test chain-10.10 {the receivers section names the pn_inv1 on every receiver's and side load's drain} -body {
    set text [snmdl::chain::document $every $all $areas $hand]
    list [string match "*### Receivers\n\nAn MDL net carries exactly one injected receiver*" $text] \
        [string match {*Every receiving and side-load `pn_inv1` in these chains lands its own drain on input A of one more `pn_inv1`, whose drain is open,*} $text] \
        [string match {*The side-load sg13g2_inv_1 at fan-out 4 keep their outputs open*} $text]
} -result {1 1 1}

test chain-10.11 {no unit in the rows, no receivers section} -body {
    set text [snmdl::chain::document $every [lsearch -all -inline -regexp $all {load (aoi_fo1|kit_aoi_fo1)}] $areas {}]
    list [string match {*### Receivers*} $text] [string match {*unit loads included*} $text]
} -result {0 1}

test chain-10.12 {the PN cells of the supply paragraph and the cells left out of the area} -body {
    set text [snmdl::chain::document $every $all $areas $hand]
    list [string match {*the supply of a PN cell (`pn_inv1`, `pn_inv4`, `pn_aoi22`) carries*} $text] \
        [string match {*Nor are those of the receiving `pn_inv1` of the NN chain and the `pn_inv1` on its drain, which stand in for the MDL stages that follow.*} $text] \
        [string match {*whose drains are loaded as in the chain*} $text]
} -result {1 1 1}

test chain-10.13 {without PN rows the supply paragraph names no PN cell} -body {
    set text [snmdl::chain::document $every [lsearch -all -inline -regexp $all {load (nn_mixed|kit_mixed)}] $areas {}]
    string match {*the supply of a PN cell carries*} $text
} -result 1

# sg13g2_inv_1 at fan-out 1 serves two ratios, and either MDL setup will do
foreach {id keep result} {
    1 {inv1_fo1 kit_fo1} {1 0}
    2 {pn_fo1 kit_fo1} {0 1}
    3 {inv1_fo1 pn_fo1 kit_fo1} {1 1}
} {
    test chain-10.[expr {$id + 13}] "a shared kit setup with [lrange $keep 0 end-1]" -body {
        set text [snmdl::chain::document $every [lsearch -all -inline -regexp $all "load ([join $keep |])\\M"] $areas {}]
        list [string match {*| `pn_inv1` over sg13g2_inv_1, both at fan-out 1 |*} $text] \
            [string match {*| `pn_inv4` over sg13g2_inv_1, both at fan-out 1 |*} $text]
    } -result $result
}

test chain-10.17 {a shared kit setup without any of its MDL setups is refused} -body {
    fails {snmdl::chain::document $every [lsearch -all -inline -regexp $all {load kit_fo1}] $areas {}}
} -result {table: 0 results for inv1_fo1 at tt, expected one}

test chain-10.18 {pn_inv1 without its kit setup is refused} -body {
    fails {snmdl::chain::document $every [lsearch -all -inline -regexp $all {load (inv1_fo1|pn_fo1)}] $areas {}}
} -result {table: 0 results for kit_fo1 at tt, expected one}

test chain-10.9 {a PDP with a trailing zero keeps two decimals} -body {
    lassign [snmdl::chain::tables [list [dict replace [lindex $rows 0] pdp_fj 1.9]]] delays powers
    string match {*| 1.90 | 14.88 |*} [lindex [split $powers \n] 2]
} -result 1

# short run on the extracted netlists at tt
set run [file join $root build test chain]
set netlists [file join $run extracted]
file delete -force $netlists [file join $run signoff] [file join $run tt]
set extracted [catch {exec sh -c "cd '$root' && signoff extract -j 1 signoff/snmdl.toml \
    pn_inv1 pn_inv4 inj_bias sg13g2_inv_1 nn_buf --to '$netlists' --out '[file join $run signoff]' 2>&1"} message]

test chain-8.1 {signoff extracts the five cells} -body {
    list $extracted [file isfile [file join $netlists pn_inv4.spice]] \
        [file isfile [file join $netlists inj_bias.spice]] [file isfile [file join $netlists sg13g2_inv_1.spice]] \
        [file isfile [file join $netlists nn_buf.spice]] [file isfile [file join $netlists pn_inv1.spice]]
} -result {0 1 1 1 1 1}

test chain-8.2 {a sizing variant with every drain loaded by its own cell: delays of a few tens of ps, no pn_inv1} -body {
    set delay [snmdl::chain::variant_delay [file join $run tt pn_own delay] tt $netlists]
    set out {}
    foreach name {rise_ps fall_ps mean_ps} {
        set value [dict get $delay $name]
        lappend out [expr {$value > 20 && $value < 400}]
    }
    set deck [snmdl::spice::slurp [file join $run tt pn_own delay deck.sp]]
    lappend out [lindex [split $deck \n] 0] [lines $deck {pn_inv1}]
} -result {1 1 1 {* chain bench: pn_inv4, pn_own, delay, tt} 0}

test chain-8.3 {sg13g2_inv_1 at fan-out 1: every figure, and a faster stage than pn_inv4} -body {
    set setup [dict create cell sg13g2_inv_1 bias inj_bias folder $netlists load kit_fo1]
    set stage [snmdl::chain::stage $setup tt [file join $run tt kit_fo1]]
    list [expr {[dict get $stage mean_ps] < [dict get $delay mean_ps]}] \
        [dict get $stage swing_1ghz] [expr {[dict get $stage power_1ghz_uw] > 0}] \
        [expr {[dict get $stage static_low_a] < 1e-6}]
} -result {1 1 1 1}

test chain-8.4 {the hand figure for the pn_inv4 rise with every drain loaded lands within a factor of 2} -body {
    set setup [dict create cell pn_inv4 bias inj_bias folder $netlists load pn_all]
    set static [snmdl::chain::simulate static $setup tt [file join $run tt pn_all static]]
    set all [snmdl::chain::simulate delay $setup tt [file join $run tt pn_all delay]]
    set stage [dict create low_v [dict get $static out_low_v] rise_ps [expr {[dict get $all rise_s] * 1e12}] \
        out_at_input_v [dict get $all out_at_input_v]]
    dict get [snmdl::chain::hand $setup tt [file join $run tt pn_all hand] $stage] agrees
} -result 1

test chain-8.5 {nn_buf between inverters: its injector current, read at its input, only while the input is high} -body {
    set setup [dict create cell nn_buf bias inj_bias folder $netlists load nn_mixed]
    set static [snmdl::chain::simulate static $setup tt [file join $run tt nn_mixed static]]
    list [expr {[dict get $static static_high_a] > 20e-6 && [dict get $static static_high_a] < 100e-6}] \
        [expr {abs([dict get $static static_low_a]) < 1e-6}] [dict get $static held_a]
} -result {1 1 0.0}

test chain-8.7 {pn_inv1 at fan-out 1: a faster stage than pn_inv4 with every drain loaded, and the same injector current with its input low} -body {
    set setup [dict create cell pn_inv1 bias inj_bias folder $netlists load inv1_fo1]
    set inv1 [snmdl::chain::picoseconds [snmdl::chain::simulate delay $setup tt [file join $run tt inv1_fo1 delay]]]
    set static [snmdl::chain::simulate static $setup tt [file join $run tt inv1_fo1 static]]
    set own [snmdl::chain::simulate static [dict create cell pn_inv4 bias inj_bias folder $netlists load pn_own] \
        tt [file join $run tt pn_own static]]
    set ratio [expr {[dict get $static static_low_a] / [dict get $own static_low_a]}]
    list [expr {[dict get $inv1 mean_ps] > 5 && [dict get $inv1 mean_ps] < [dict get $delay mean_ps]}] \
        [expr {$ratio > 0.98 && $ratio < 1.02}] [expr {abs([dict get $static static_high_a]) < 1e-6}]
} -result {1 1 1}

test chain-8.6 {the pn_aoi22 stand-in: the inputs held low draw two injector currents} -body {
    file copy -force [file join $cases pn_aoi22.spice] [file join $netlists pn_aoi22.spice]
    set setup [dict create cell pn_aoi22 bias inj_bias folder $netlists load aoi_fo1]
    set static [snmdl::chain::simulate static $setup tt [file join $run tt aoi_fo1 static]]
    set held [dict get $static held_a]
    list [expr {$held > 40e-6 && $held < 200e-6}] \
        [expr {abs([dict get $static static_high_a] - $held) < 1e-6}] \
        [expr {[dict get $static static_low_a] > 1.3 * $held}]
} -result {1 1 1}

cleanupTests
