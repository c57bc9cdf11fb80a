# Liberty writer, reader and lookup, and the specify delays taken from it
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
source [file join $root tcl char char.tcl]
set out [file join $root build test liberty]
file delete -force $out
file mkdir $out

proc near {a b {rel 1e-5}} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# A result whose rise delay is 2 x slew + 1 ps/fF x load. The fall is 5 ps
# later, each slew is 3 ps longer than its delay, and the energies of the
# two edges differ, so a swapped table shows.
proc result {corner vdd} {
    set slews {10e-12 30e-12 80e-12 200e-12 500e-12}
    set loads {6e-15 8e-15 11e-15 15e-15 20e-15}
    foreach name {rise_delay fall_delay rise_slew fall_slew rise_energy fall_energy} {
        set $name {}
    }
    foreach slew $slews {
        foreach name {rise_delay fall_delay rise_slew fall_slew rise_energy fall_energy} {
            set row($name) {}
        }
        foreach load $loads {
            set base [expr {2 * $slew + 1e-12 * $load / 1e-15}]
            lappend row(rise_delay) $base
            lappend row(fall_delay) [expr {$base + 5e-12}]
            lappend row(rise_slew) [expr {$base + 3e-12}]
            lappend row(fall_slew) [expr {$base + 8e-12}]
            lappend row(rise_energy) -1e-16
            lappend row(fall_energy) 4e-16
        }
        foreach name {rise_delay fall_delay rise_slew fall_slew rise_energy fall_energy} {
            lappend $name $row($name)
        }
    }
    set arcs {}
    foreach output {Y0 Y1 Y2 Y3} {
        lappend arcs [dict create related A pin $output sense negative_unate \
            rise [dict create state {} delay $rise_delay slew $rise_slew energy $rise_energy] \
            fall [dict create state {} delay $fall_delay slew $fall_slew energy $fall_energy]]
    }
    return [dict create cell pn_inv4 corner $corner vdd $vdd temp 25 slews $slews loads $loads \
        receiver_capacitance 6e-15 capacitance {A 6e-15 VBP 2e-15} \
        leakage {{!A 7e-5} {A 1e-10}} arcs $arcs]
}
file mkdir $out/tt
snmdl::spice::write $out/tt/pn_inv4.dict [result tt 1.2]\n
snmdl::spice::write $out/tt/inj_bias.dict "cell inj_bias corner tt vdd 1.2 temp 25 leakage 1.969e-4\n"
set lib [snmdl::char::liberty tt [list $out/tt/pn_inv4.dict $out/tt/inj_bias.dict] [file join $cases lef] $out/snmdl_tt.lib]
set library [snmdl::liberty::read $lib]

# writer and reader
test liberty-1.1 "the first line says what wrote the file" -body {
    string match "/\* Written by snmdl::char *" [lindex [split [snmdl::spice::slurp $lib] \n] 0]
} -result 1

test liberty-1.2 "each output has an arc from A" -body {
    lmap arc [snmdl::liberty::arcs $library] {list [dict get $arc cell] [dict get $arc pin] [dict get $arc related]}
} -result {{pn_inv4 Y0 A} {pn_inv4 Y1 A} {pn_inv4 Y2 A} {pn_inv4 Y3 A}}

test liberty-1.3 "a table reads back at a grid point, in ns and pF" -body {
    set arc [lindex [snmdl::liberty::arcs $library] 0]
    near [snmdl::liberty::lookup [dict get $arc cell_rise] 0.08 0.015] [expr {0.16 + 0.015}]
} -result 1

test liberty-1.4 "a lookup between points is bilinear" -body {
    set arc [lindex [snmdl::liberty::arcs $library] 0]
    near [snmdl::liberty::lookup [dict get $arc cell_fall] 0.05 0.0095] [expr {0.1 + 0.0095 + 0.005}]
} -result 1

test liberty-1.11 "each table holds its own figure: delay and slew, rise and fall" -body {
    set arc [lindex [snmdl::liberty::arcs $library] 0]
    lmap key {cell_rise cell_fall rise_transition fall_transition} {
        format %.1f [expr {1000 * ([snmdl::liberty::lookup [dict get $arc $key] 0.01 0.006] - 0.026)}]
    }
} -result {0.0 5.0 3.0 8.0}

test liberty-1.12 "energies are written in pJ, each to its edge" -body {
    set cell [snmdl::liberty::group [lindex $library 2] cell pn_inv4]
    set pin [snmdl::liberty::group [lindex $cell 2] pin Y0]
    set power [lindex [snmdl::liberty::groups [lindex $pin 2] internal_power] 0]
    lmap kind {rise_power fall_power} {
        set table [snmdl::liberty::table [lindex [snmdl::liberty::groups [lindex $power 2] $kind] 0 2]]
        format %.4g [snmdl::liberty::lookup $table 0.08 0.011]
    }
} -result {-0.0001 0.0004}

test liberty-1.5 "capacitance, leakage and area are written in the kit's units" -body {
    set cell [snmdl::liberty::group [lindex $library 2] cell pn_inv4]
    set pin [snmdl::liberty::group [lindex $cell 2] pin A]
    list [snmdl::liberty::attribute [lindex $pin 2] capacitance] \
        [snmdl::liberty::attribute [lindex $cell 2] cell_leakage_power] \
        [snmdl::liberty::attribute [lindex $cell 2] area]
} -result {0.006 3.5e+07 21.7728}

test liberty-1.6 "a cell without arcs has its area, static power in pW and pins" -body {
    set cell [snmdl::liberty::group [lindex $library 2] cell inj_bias]
    list [snmdl::liberty::attribute [lindex $cell 2] area] \
        [snmdl::liberty::attribute [lindex $cell 2] cell_leakage_power] \
        [lmap pin [snmdl::liberty::groups [lindex $cell 2] pin] {lindex $pin 1}]
} -result {45.3600 1.969e+08 {VBP VBN}}

test liberty-1.13 "a cell without arcs and without its static power result fails" -body {
    snmdl::char::liberty tt [list $out/tt/pn_inv4.dict] [file join $cases lef] $out/wrong.lib
} -returnCodes error -result "no static power result of inj_bias at tt"

test liberty-1.14 "a static power result without its figure fails" -body {
    file mkdir $out/bare
    snmdl::spice::write $out/bare/inj_bias.dict "cell inj_bias corner tt vdd 1.2 temp 25\n"
    snmdl::char::liberty tt [list $out/tt/pn_inv4.dict $out/bare/inj_bias.dict] [file join $cases lef] $out/wrong.lib
} -returnCodes error -match glob -result "*/bare/inj_bias.dict has no leakage"

test liberty-1.15 "a garbled static power fails" -body {
    file mkdir $out/garbled
    snmdl::spice::write $out/garbled/inj_bias.dict "cell inj_bias corner tt vdd 1.2 temp 25 leakage 0.2mW\n"
    snmdl::char::liberty tt [list $out/tt/pn_inv4.dict $out/garbled/inj_bias.dict] [file join $cases lef] $out/wrong.lib
} -returnCodes error -match glob -result "*/garbled/inj_bias.dict: the static power is not a number: '0.2mW'"

test liberty-1.16 "a static power result of another corner fails" -body {
    file mkdir $out/ssbias
    snmdl::spice::write $out/ssbias/inj_bias.dict "cell inj_bias corner ss vdd 1.08 temp 125 leakage 1.158e-4\n"
    snmdl::char::liberty tt [list $out/tt/pn_inv4.dict $out/ssbias/inj_bias.dict] [file join $cases lef] $out/wrong.lib
} -returnCodes error -match glob -result "*/ssbias/inj_bias.dict is of corner ss, not tt"

test liberty-1.7 "a result of another corner fails" -body {
    snmdl::char::liberty ss [list $out/tt/pn_inv4.dict] [file join $cases lef] $out/wrong.lib
} -returnCodes error -match glob -result "*pn_inv4.dict is of corner tt, not ss"

test liberty-1.8 "a result at another supply fails" -body {
    file mkdir $out/low
    snmdl::spice::write $out/low/pn_inv4.dict [result tt 1.08]\n
    snmdl::char::liberty tt [list $out/low/pn_inv4.dict] [file join $cases lef] $out/wrong.lib
} -returnCodes error -match glob -result "*was run at 1.08 V, the corner is at 1.2 V"

test liberty-1.9 "a missing LEF fails" -body {
    snmdl::char::liberty tt [list $out/tt/pn_inv4.dict $out/tt/inj_bias.dict] [file join $cases nokit] $out/wrong.lib
} -returnCodes error -match glob -result "no LEF */nokit/*.lef"

test liberty-1.10 "a LEF without SIZE fails" -body {
    snmdl::char::lef_area [file join $cases nosize.lef] pn_inv4
} -returnCodes error -match glob -result "*nosize.lef gives no SIZE for pn_inv4"

# lookup limits
set arc [lindex [snmdl::liberty::arcs $library] 0]
test liberty-2.1 "the largest slew of the grid is looked up" -body {
    near [snmdl::liberty::lookup [dict get $arc cell_rise] 0.5 0.02] [expr {1.0 + 0.02}]
} -result 1

test liberty-2.2 "a slew just past the grid fails" -body {
    snmdl::liberty::lookup [dict get $arc cell_rise] 0.501 0.02
} -returnCodes error -result "Liberty: slew 0.501 lies outside the table's 0.01 to 0.5"

test liberty-2.3 "a load just below the grid fails" -body {
    snmdl::liberty::lookup [dict get $arc cell_rise] 0.08 0.00599
} -returnCodes error -result "Liberty: load 0.00599 lies outside the table's 0.006 to 0.02"

# garbled Liberty
test liberty-3.1 "an unclosed group fails" -body {
    snmdl::liberty::parse "library (x) \{ cell (y) \{ area : 1;"
} -returnCodes error -result "Liberty: a group is not closed"

test liberty-3.2 "an attribute without a value fails" -body {
    snmdl::liberty::parse "library (x) \{ area : ; \}"
} -returnCodes error -result "Liberty: area has no value"

test liberty-3.3 "a stray closing brace fails" -body {
    snmdl::liberty::parse "library (x) \{ \} \}"
} -returnCodes error -result "Liberty: a '\}' closes nothing"

test liberty-3.4 "a table with a short row fails" -body {
    snmdl::liberty::table [lindex [snmdl::liberty::parse "t () \{ index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3\"); \}"] 2]
} -returnCodes error -result "Liberty: a table row has 1 values for 2 loads"

test liberty-3.5 "a value that is no number fails" -body {
    snmdl::liberty::table [lindex [snmdl::liberty::parse "t () \{ index_1 (\"1, x\"); index_2 (\"1\"); values (\"1\", \"2\"); \}"] 2]
} -returnCodes error -result "Liberty: 'x' is not a number"

test liberty-3.6 "a table without values fails" -body {
    snmdl::liberty::table [lindex [snmdl::liberty::parse "t () \{ index_1 (\"1\"); index_2 (\"1\"); \}"] 2]
} -returnCodes error -result "Liberty: a table has no values"

test liberty-3.7 "a table that gives an index twice fails" -body {
    snmdl::liberty::table [lindex [snmdl::liberty::parse "t () \{ index_1 (\"1\"); index_1 (\"2\"); index_2 (\"1\"); values (\"1\"); \}"] 2]
} -returnCodes error -result "Liberty: a table gives index_1 twice"

test liberty-3.8 "an infinite value fails" -body {
    snmdl::liberty::numbers "1, inf"
} -returnCodes error -result "Liberty: 'inf' is not a number"

test liberty-3.9 "an index that does not rise fails in a lookup" -body {
    snmdl::liberty::lookup {{0.01 0.01} {0.001 0.002} {{1 2} {3 4}}} 0.01 0.0015
} -returnCodes error -result "Liberty: the slew index 0.01, 0.01 does not rise"

# specify delays
file mkdir $out/cells $out/verilog
foreach name {pn_inv4 inj_bias} {
    file copy -force [file join $root cells $name.v] $out/cells/$name.v
}

test liberty-4.1 "delays are taken at the middle slew and the lightest load" -body {
    snmdl::char::specify $lib $out/cells $out/verilog
    regexp -all -inline {\(A => Y[0-9]\) = \([^)]*\)} [snmdl::spice::slurp $out/verilog/pn_inv4.v]
} -result {{(A => Y0) = (0.166, 0.171)} {(A => Y1) = (0.166, 0.171)} {(A => Y2) = (0.166, 0.171)} {(A => Y3) = (0.166, 0.171)}}

test liberty-4.2 "writing again replaces the block" -body {
    file copy -force $out/verilog/pn_inv4.v $out/cells/pn_inv4.v
    snmdl::char::specify $lib $out/cells $out/again
    list [regexp -all {specify} [snmdl::spice::slurp $out/again/pn_inv4.v]] \
        [string equal [snmdl::spice::slurp $out/again/pn_inv4.v] [snmdl::spice::slurp $out/verilog/pn_inv4.v]]
} -result {2 1}

test liberty-4.5 "a model without a specify block gets one" -body {
    file mkdir $out/plain
    regsub {\n *// delays from [^\n]*\n *specify\n.*?\n *endspecify\n} [snmdl::spice::slurp [file join $root cells pn_inv4.v]] "\n" text
    snmdl::spice::write $out/plain/pn_inv4.v $text
    snmdl::char::specify $lib $out/plain $out/plain_verilog
    list [regexp -all {specify} $text] [regexp -all {specify} [snmdl::spice::slurp $out/plain_verilog/pn_inv4.v]]
} -result {0 2}

test liberty-4.3 "a model without arcs is written as it is" -body {
    string equal [snmdl::spice::slurp $out/verilog/inj_bias.v] [snmdl::spice::slurp [file join $root cells inj_bias.v]]
} -result 1

test liberty-4.4 "a timescale coarser than 1 ps fails" -body {
    file mkdir $out/coarse
    snmdl::spice::write $out/coarse/pn_inv4.v [string map {1ns/1ps 1ns/10ps} [snmdl::spice::slurp [file join $root cells pn_inv4.v]]]
    snmdl::char::specify $lib $out/coarse $out/verilog_coarse
} -returnCodes error -match glob -result "*the timescale must be 1ns/1ps"

test liberty-4.6 "a named model that is missing fails" -body {
    snmdl::char::specify $lib $out/cells $out/named {pn_inv4 nokit_inv}
} -returnCodes error -match glob -result "*nokit_inv.v*"

test liberty-4.7 "a folder with no model fails" -body {
    file mkdir $out/empty
    snmdl::char::specify $lib $out/empty $out/from_empty
} -returnCodes error -match glob -result "no Verilog models in *empty"

# the committed files
set kit [file join [snmdl::spice::pdk] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
test liberty-5.1 "Yosys reads both libraries beside the kit's with no warning" -body {
    set said [exec yosys -q -p "read_liberty -lib $kit; read_liberty -lib [file join $root lib snmdl_tt.lib]; read_liberty -lib [file join $root lib snmdl_ss.lib]" 2>@1]
    regexp -all -nocase {warning|error} $said
} -result 0

test liberty-5.2 "the committed model's delays are those of the committed library" -body {
    snmdl::char::specify [file join $root lib snmdl_tt.lib] [file join $root cells] $out/committed
    string equal [snmdl::spice::slurp $out/committed/pn_inv4.v] [snmdl::spice::slurp [file join $root cells pn_inv4.v]]
} -result 1

cleanupTests
