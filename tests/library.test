# tcl/library.tcl: the cell list, its views checks, the Verilog writer and the list's readers
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl library.tcl]
snmdl::library::load
source [file join $root tcl snmdl cell.tcl]
set out [file join $root build test library]
file delete -force $out
file mkdir $out

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# the views of pn_inv4 with one key replaced
proc views_with {key value} {
    dict replace [snmdl::library::views pn_inv4] $key $value
}

# the list and what make reads
test library-1.1 {every library cell gives its own name and valid views} -body {
    set failed {}
    foreach name [snmdl::library::names] {
        if {[catch {snmdl::library::views $name} said]} {
            lappend failed $name $said
        }
    }
    list [llength [snmdl::library::names]] $failed
} -match glob -result {[1-9]* {}}

test library-1.2 {make reads the names from tclsh tcl/library.tcl names} -body {
    string equal [exec tclsh [file join $root tcl library.tcl] names] [snmdl::library::names]
} -result 1

test library-1.3 {any other argument is a usage error} -body {
    catch {exec tclsh [file join $root tcl library.tcl] cells 2>@1} said
    set said
} -match glob -result {usage: tclsh tcl/library.tcl names*}

test library-1.4 {signoff/snmdl.toml names every library cell, with a fixture for each one with open drains} -body {
    snmdl::library::unconfigured [file join $root signoff snmdl.toml]
} -result {}

test library-1.11 {signoff/study.toml names every library cell} -body {
    snmdl::library::unconfigured [file join $root signoff study.toml] 0
} -result {}

# configurations that leave something out, each of tests/cases/library
set cases [file join $root tests cases library]
foreach {case said} {
    dropped   {{nn_buf is not named}}
    nofixture {{pn_aoi22 has no [[cell]] entry with a fixture}}
    extra     {{pn_inv9 is not a library cell}}
} {
    test library-1.$case "a configuration with $case cells is reported" -body {
        snmdl::library::unconfigured [file join $cases $case.toml]
    } -result $said
}

test library-1.noname {a [[cell]] entry without a name fails} -body {
    snmdl::library::unconfigured [file join $cases noname.toml]
} -returnCodes error -match glob -result {*noname.toml: a \[\[cell\]\] entry has no name on its first line}

test library-1.missing {a configuration that cannot be read fails} -body {
    snmdl::library::unconfigured [file join $cases none.toml]
} -returnCodes error -match glob -result {cannot read *none.toml}

test library-1.5 {an unknown cell is refused} -body {
    snmdl::library::family nokit_inv
} -returnCodes error -match glob -result {no library cell 'nokit_inv', expected one of: pn_inv1 pn_inv4 *}

test library-1.6 {an unknown family is refused} -body {
    snmdl::library::command nokit_inv views
} -returnCodes error -match glob -result {unknown family 'nokit_inv', expected one of: pn_inv *}

test library-1.7 {an unknown option is refused} -body {
    snmdl::library::parameters pn_inv {-colour red}
} -returnCodes error -result {pn_inv: unknown option '-colour'}

test library-1.8 {options come in pairs} -body {
    snmdl::library::parameters pn_inv {-drains}
} -returnCodes error -result {pn_inv: options come in pairs}

test library-1.9 {a cell whose options give another name is refused} -body {
    set saved $snmdl::library::cells
    dict set snmdl::library::cells pn_inv4 options {-drains 3}
    set code [catch {snmdl::library::views pn_inv4} said]
    set snmdl::library::cells $saved
    list $code $said
} -result {1 {library cell pn_inv4: its family and options give the name pn_inv3}}

test library-1.10 {the unit loads: a pn_inv1 input for NMOS drains, nn_buf for PMOS drains} -body {
    lmap kind {nout pout} {dict get $snmdl::library::receivers $kind}
} -result {{pn_inv1 A} {nn_buf A}}

test library-1.11 {a one-drain inverter names its drain Y, more drains are numbered} -body {
    list [snmdl::library::drain_names 1] [snmdl::library::drain_names 3] \
        [dict get [snmdl::library::views pn_inv1] ports]
} -result {Y {Y0 Y1 Y2} {A pin VBP bias Y nout VDD power VSS ground}}

# views checks
test library-2.1 {a port of an unknown kind is refused} -body {
    snmdl::library::check_views x [views_with ports {A pin VBP bias Y0 nout Y1 nout Y2 nout Y3 drain VDD power VSS ground}]
} -returnCodes error -result {x: port Y3 has an unknown kind 'drain', expected one of: pin nin nout pout bias bias_out power ground}

test library-2.2 {a port listed twice is refused} -body {
    snmdl::library::check_views x [views_with ports {A pin A pin VBP bias Y0 nout VDD power VSS ground}]
} -returnCodes error -result {x: ports must be pairs of a port and its kind, each port once}

test library-2.3 {an output without a function is refused} -body {
    snmdl::library::check_views x [views_with functions {Y0 !A Y1 !A Y2 !A}]
} -returnCodes error -result {x: functions are given for 'Y0 Y1 Y2', but the outputs are 'Y0 Y1 Y2 Y3'}

test library-2.4 {a function for a port that is no output is refused} -body {
    snmdl::library::check_views x [views_with functions {Y0 !A Y1 !A Y2 !A Y3 !A VBP 0}]
} -returnCodes error -result {x: functions are given for 'Y0 Y1 Y2 Y3 VBP', but the outputs are 'Y0 Y1 Y2 Y3'}

test library-2.5 {a weakest path on a bias port is refused} -body {
    snmdl::library::check_views x [views_with weakest {VBP 1}]
} -returnCodes error -result {x: the weakest path sets VBP to '1', not an input to 0 or 1}

test library-2.6 {a weakest path level other than 0 or 1 is refused} -body {
    snmdl::library::check_views x [views_with weakest {A vdd}]
} -returnCodes error -result {x: the weakest path sets A to 'vdd', not an input to 0 or 1}

test library-2.7 {views without functions are refused} -body {
    snmdl::library::check_views x [dict remove [snmdl::library::views pn_inv4] functions]
} -returnCodes error -result {x: views give no 'functions'}

test library-2.8 {ports of given kinds come in schematic order} -body {
    snmdl::library::ports [snmdl::library::views nn_buf] {nout nin}
} -result {A Y0 Y1}

# the Verilog model
test library-3.1 {Liberty functions become Verilog expressions} -body {
    lmap function {!A {!(A&B | C&D)} {!((A|B)&(C|D))} 0 1} {snmdl::verilog_expression $function}
} -result {~A {~(A & B | C & D)} {~((A | B) & (C | D))} 1'b0 1'b1}

test library-3.2 {a function with another operator is refused} -body {
    snmdl::verilog_expression {A+B}
} -returnCodes error -result {function 'A+B' is not made of ports, !, &, | and parentheses}

test library-3.3 {the model of nn_buf: inputs, outputs and one assign an output} -body {
    snmdl::write_verilog nn_buf nn_buf [snmdl::library::views nn_buf] [file join $out nn_buf.v]
    slurp [file join $out nn_buf.v]
} -result {// Written by snmdl::cell nn_buf (tcl/snmdl/cell.tcl)
`timescale 1ns/1ps
`celldefine
module nn_buf (A, VBN, Y0, Y1);
    input A;
    input VBN;
    output Y0;
    output Y1;

    assign Y0 = ~A;
    assign Y1 = ~A;
endmodule
`endcelldefine
}

test library-3.4 {Icarus reads every committed model} -body {
    set failed {}
    foreach name [snmdl::library::names] {
        if {[catch {exec iverilog -o [file join $out $name.vvp] [file join $root cells $name.v] 2>@1} said]} {
            lappend failed $name $said
        }
    }
    set failed
} -result {}

cleanupTests
