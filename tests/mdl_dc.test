# tcl/bench/mdl_dc.tcl: the deck writer, its reader, stand-in rows and the extracted cells
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tcl bench mdl_dc.tcl]
set cases [file join $root tests cases mdl_dc]
set out [file join $root build test mdl_dc]
file delete -force $out
file mkdir $out

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Stand-in rows: na and nb are N-type, pa and pb P-type, each with two
# outputs whose levels the test sets through resistors
set rows {
    na {ports {A VBP Y0 Y1 VDD VSS} inputs {A 1} bias VBP outputs {Y0 n Y1 n}}
    nb {ports {A VBP Y0 Y1 VDD VSS} inputs {A 1} bias VBP outputs {Y0 n Y1 n}}
    pa {ports {A VBN Y0 Y1 VDD VSS} inputs {A 0} bias VBN outputs {Y0 p Y1 p}}
    pb {ports {A VBN Y0 Y1 VDD VSS} inputs {A 0} bias VBN outputs {Y0 p Y1 p}}
}

# Run the stand-in rows at tt with the given .param values
proc standin {name params {rows ""}} {
    if {$rows eq ""} {
        set rows $::rows
    }
    set folder [file join $::out $name]
    file mkdir $folder
    set values {}
    dict for {key value} $params {
        lappend values $key=$value
    }
    snmdl::spice::write [file join $folder params.sp] ".param [join $values]\n"
    return [snmdl::mdl_dc::run $folder tt \
        [list [file join $::cases standin.sp] [file join $folder params.sp]] "" $rows]
}

# Levels at 1.2 V with 10k injectors: a 2k drain gives 200 mV, 1k gives
# 109.09 mV and 3k gives 276.92 mV; on the P side 3k gives 923.08 mV, 1k
# 1090.91 mV and 2k 1000 mV. The N load switches at 800 mV onto 598 mV,
# 2 mV under half the supply; the P load switches at 500 mV onto ground.
set levels_params {
    n_threshold 0.8 n_floor 0.598 p_threshold 0.5 p_floor 0
    na_r0 2k na_r1 1k nb_r0 1k nb_r1 3k
    pa_r0 3k pa_r1 1k pb_r0 1k pb_r1 2k
}

# The stand-in run that most tests read, made once
proc levels {} {
    if {![info exists ::levels]} {
        set ::levels [standin levels $::levels_params]
    }
    return $::levels
}

proc figure {row key} {
    dict get [levels] $row $key
}

# committed deck
test mdl_dc-1.1 "benches/mdl_dc.sp is what the generator writes" -body {
    string equal [slurp [file join $root benches mdl_dc.sp]] [snmdl::mdl_dc::deck]
} -result 1

test mdl_dc-1.2 "the deck starts with a title line that names its writer" -body {
    set first [lindex [split [snmdl::mdl_dc::deck] \n] 0]
    list [string match {\* mdl_dc: *} $first] [string match *tcl/bench/mdl_dc.tcl* $first]
} -result {1 1}

# library rows, from the cells' views
test mdl_dc-1.3 "the library rows of pn_inv4 and nn_buf" -body {
    snmdl::mdl_dc::rows {pn_inv4 nn_buf}
} -result {pn_inv4 {ports {A VBP Y0 Y1 Y2 Y3 VDD VSS} inputs {A 1} bias VBP outputs {Y0 n Y1 n Y2 n Y3 n}} nn_buf {ports {A VBN Y0 Y1 VDD VSS} inputs {A 1} bias VBN outputs {Y0 n Y1 n}}}

test mdl_dc-1.4 "a cell with no open drain has no row" -body {
    snmdl::mdl_dc::rows {pn_inv4 inj_bias}
} -returnCodes error -match glob -result "no mdl_dc row for 'inj_bias', expected one of: pn_inv1 pn_inv4 nn_buf*"

test mdl_dc-1.5 "the unit loads follow tcl/library.tcl" -body {
    list [snmdl::mdl_dc::load n] [snmdl::mdl_dc::load p]
} -result {{cell pn_inv1 ports {A VBP Y VDD VSS} input A bias VBP output Y} {cell nn_buf ports {A VBN Y0 Y1 VDD VSS} input A bias VBN output Y0}}

# writer
foreach key {ports inputs bias outputs} {
    test mdl_dc-2.$key "a row without $key is refused" -body {
        snmdl::mdl_dc::deck [list na [dict remove [dict get $rows na] $key]]
    } -returnCodes error -result "row na has no key '$key'"
}

test mdl_dc-2.kind "an output of an unknown kind is refused" -body {
    snmdl::mdl_dc::deck {na {ports {A VBP Y0 Y1 VDD VSS} inputs {A 1} bias VBP outputs {Y0 n Y1 x}}}
} -returnCodes error -result "row na: output Y1 has an unknown kind 'x', expected one of: n p"

test mdl_dc-2.key "an unknown key is refused" -body {
    snmdl::mdl_dc::deck [list na [dict merge [dict get $rows na] {drains 2}]]
} -returnCodes error -result "row na has an unknown key 'drains', expected: ports inputs bias outputs"

test mdl_dc-2.mixed "outputs of both kinds in one row are refused" -body {
    snmdl::mdl_dc::deck {na {ports {A VBP Y0 Y1 VDD VSS} inputs {A 1} bias VBP outputs {Y0 n Y1 p}}}
} -returnCodes error -result "row na: outputs of both kinds (n p) in one row"

test mdl_dc-2.role "a port with no role is refused" -body {
    snmdl::mdl_dc::deck {na {ports {A VBP Y0 Y1 VDD VSS} inputs {A 1} bias VBP outputs {Y0 n}}}
} -returnCodes error -result "row na: port Y1 is neither a supply, a bias, an input nor an output"

test mdl_dc-2.level "an input level other than 0 or 1 is refused" -body {
    snmdl::mdl_dc::deck {na {ports {A VBP Y0 Y1 VDD VSS} inputs {A vdd} bias VBP outputs {Y0 n Y1 n}}}
} -returnCodes error -result "row na: input A has level 'vdd', expected 0 or 1"

test mdl_dc-2.bias "a bias port other than VBP or VBN is refused" -body {
    snmdl::mdl_dc::deck {na {ports {A VB Y0 Y1 VDD VSS} inputs {A 1} bias VB outputs {Y0 n Y1 n}}}
} -returnCodes error -result "row na: bias port 'VB' is none of VBP VBN"

test mdl_dc-2.ptype "a P-type row sources its output current into nn_buf loads" -body {
    set text [snmdl::mdl_dc::deck [dict filter $rows key pa]]
    list [regexp -line {^vpa_y1 pa_y1 pa_y1_load 0$} $text] \
        [regexp -line {^xpa_y1_load pa_y1_load pa_vbn pa_y1_load_y0 pa_y1_load_y1 vddf 0 nn_buf$} $text] \
        [regexp -line {^xpa_vm_ref pa_vm_out pa_vbp vddf vddf sg13_lv_pmos w=1.0u l=0.25u$} $text] \
        [regexp -line {^vpa_a pa_a 0 0$} $text]
} -result {1 1 1 1}

# reader
set printed {
na_vl_mv = 200
na_rail_gap_pct = 16.6667
na_ion_ua = 209.091
na_vm_mv = 800
na_margin_mv = 600
pa_vh_mv = 923.077
pa_rail_gap_pct = 23.0769
pa_ion_ua = 201.399
pa_vm_mv = 500
pa_margin_mv = 423.077
}
set two [dict filter $rows key na pa]

test mdl_dc-3.1 "the reader gives each row its figures" -body {
    snmdl::mdl_dc::figures $printed $two
} -result {na {margin_mv 600.0 rail_gap_pct 16.6667 ion_ua 209.091 vl_mv 200.0 vm_mv 800.0} pa {margin_mv 423.077 rail_gap_pct 23.0769 ion_ua 201.399 vh_mv 923.077 vm_mv 500.0}}

test mdl_dc-3.2 "a missing figure fails" -body {
    snmdl::mdl_dc::figures [string map {"pa_ion_ua = 201.399\n" ""} $printed] $two
} -returnCodes error -result "figure pa_ion_ua was not printed"

test mdl_dc-3.3 "a figure printed twice fails" -body {
    snmdl::mdl_dc::figures "$printed\nna_margin_mv = 600\n" $two
} -returnCodes error -result "figure na_margin_mv printed twice"

test mdl_dc-3.4 "a garbled figure fails" -body {
    snmdl::mdl_dc::figures [string map {"na_vm_mv = 800" "na_vm_mv = 8O0"} $printed] $two
} -returnCodes error -result "figure na_vm_mv is not a number: '8O0'"

test mdl_dc-3.5 "a P-type row is read by its high level, not a low one" -body {
    snmdl::mdl_dc::figures [string map {pa_vh_mv pa_vl_mv} $printed] $two
} -returnCodes error -result "figure pa_vh_mv was not printed"

# stand-in rows
test mdl_dc-4.1 "N-type: the higher level on the first output is the worst" -body {
    figure na vl_mv
} -result 200.0

test mdl_dc-4.2 "N-type: the higher level on the last output is the worst" -body {
    near [figure nb vl_mv] 276.923 0.001
} -result 1

test mdl_dc-4.3 "P-type: the lower level on the first output is the worst" -body {
    near [figure pa vh_mv] 923.077 0.001
} -result 1

test mdl_dc-4.4 "P-type: the lower level on the last output is the worst" -body {
    figure pb vh_mv
} -result 1000.0

test mdl_dc-4.5 "N-type margin is V_M less the worst low level" -body {
    list [near [figure na vm_mv] 800 1] \
        [near [figure na margin_mv] [expr {[figure na vm_mv] - 200}] 0.002] \
        [near [figure nb margin_mv] [expr {[figure nb vm_mv] - 276.923}] 0.002]
} -result {1 1 1}

test mdl_dc-4.6 "P-type margin is the worst high level less V_M" -body {
    list [near [figure pa vm_mv] 500 1] \
        [near [figure pa margin_mv] [expr {923.077 - [figure pa vm_mv]}] 0.002] \
        [near [figure pb margin_mv] [expr {1000 - [figure pb vm_mv]}] 0.002]
} -result {1 1 1}

test mdl_dc-4.7 "rail gap is V_L, or VDD less V_H, in % of VDD" -body {
    list [near [figure na rail_gap_pct] [expr {200 / 12.0}] 0.0001] \
        [near [figure nb rail_gap_pct] [expr {276.923 / 12.0}] 0.0001] \
        [near [figure pa rail_gap_pct] [expr {(1200 - 923.077) / 12.0}] 0.0001] \
        [near [figure pb rail_gap_pct] [expr {200 / 12.0}] 0.0001]
} -result {1 1 1 1}

test mdl_dc-4.8 "I_on is the sum over the outputs" -body {
    list [near [figure na ion_ua] [expr {100 + 109.091}] 0.002] \
        [near [figure nb ion_ua] [expr {92.3077 + 109.091}] 0.002] \
        [near [figure pa ion_ua] [expr {92.3077 + 109.091}] 0.002] \
        [near [figure pb ion_ua] [expr {109.091 + 100}] 0.002]
} -result {1 1 1 1}

test mdl_dc-4.9 "a load stage 2 mV under half the supply still gives V_M" -body {
    list [dict exists [levels] na vm_mv] [dict exists [levels] nb margin_mv]
} -result {1 1}

# runs that must fail
set na_row [dict filter $rows key na]

test mdl_dc-5.1 "a load stage 2 mV over half the supply fails the run" -body {
    set code [catch {standin guard [dict replace $levels_params n_floor 0.602] $na_row} message]
    list $code [string match "ngspice failed in *" $message] \
        [string match "*error: the na load stage never pulls its output below half the supply*" \
            [slurp [file join $out guard run.out]]]
} -result {1 1 1}

test mdl_dc-5.2 "a transfer curve that does not cross V_out = V_in fails the run" -body {
    set code [catch {standin no_cross [dict replace $levels_params n_floor -0.1 n_threshold -1] $na_row} message]
    list $code [string match "ngspice failed in *" $message] \
        [string match "*error: the transfer curve of the na load stage does not cross*" \
            [slurp [file join $out no_cross run.out]]]
} -result {1 1 1}

test mdl_dc-5.3 "a netlist without pn_inv1 fails" -body {
    set code [catch {snmdl::mdl_dc::run [file join $out no_inverter] tt \
        [list [file join $cases no_inverter.sp]]} message]
    list $code [string match "ngspice failed in *" $message] \
        [string match "*unknown subckt: xpn_inv1 *" [slurp [file join $out no_inverter run.out]]]
} -result {1 1 1}

test mdl_dc-5.4 "a pn_inv4 with three drains fails" -body {
    set code [catch {snmdl::mdl_dc::run [file join $out wrong_ports] tt \
        [list [file join $cases wrong_ports.sp]]} message]
    list $code [string match "ngspice failed in *" $message] \
        [string match "*Too many parameters for subcircuit type \"pn_inv4\"*" \
            [slurp [file join $out wrong_ports run.out]]]
} -result {1 1 1}

test mdl_dc-5.5 "a netlist file that does not exist fails" -body {
    snmdl::mdl_dc::run [file join $out no_file] tt [list [file join $cases none.sp]]
} -returnCodes error -match glob -result {no netlist */none.sp}

# Extracted library cells at tt. The netlists come from the GDS that
# make cells wrote.
test mdl_dc-6.1 "extracted pn_inv4 at tt gives figures in a sane range" -body {
    exec signoff extract [file join $root signoff snmdl.toml] pn_inv4 inj_bias pn_inv1 -j 1 \
        --to [file join $out extracted] --out [file join $out signoff] 2>@1
    set figures [dict get [snmdl::mdl_dc::run [file join $out extracted_tt] tt \
        [lmap cell {pn_inv4 inj_bias pn_inv1} {file join $out extracted $cell.spice}] "" \
        [snmdl::mdl_dc::rows pn_inv4]] pn_inv4]
    dict with figures {
        list [expr {$vl_mv > 5 && $vl_mv < 240}] [expr {$vm_mv > 300 && $vm_mv < 1000}] \
            [near $margin_mv [expr {$vm_mv - $vl_mv}] 0.002] \
            [near $rail_gap_pct [expr {$vl_mv / 12.0}] 0.0001] \
            [expr {$ion_ua > 40 && $ion_ua < 600}]
    }
} -result {1 1 1 1 1}

cleanupTests
