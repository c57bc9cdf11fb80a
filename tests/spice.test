# tcl/bench/spice.tcl: figures, corner headers and ngspice runs
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench spice.tcl]
set out [file join $root build test spice]
file delete -force $out
file mkdir $out

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# figures
set printed "Circuit: * test\nvl_mv = 33.18\nother = words\n  gap_pct = 2.765e+00\n"

test spice-1.1 "the figures asked for are read, other lines are passed over" -body {
    snmdl::spice::figures $printed {vl_mv gap_pct}
} -result {vl_mv 33.18 gap_pct 2.765}

test spice-1.2 "a missing figure fails" -body {
    snmdl::spice::figures $printed {vl_mv ion_ua}
} -returnCodes error -result "figure ion_ua was not printed"

test spice-1.3 "a figure printed twice fails" -body {
    snmdl::spice::figures "$printed\nvl_mv = 33.18\n" {vl_mv}
} -returnCodes error -result "figure vl_mv printed twice"

test spice-1.4 "a nan figure fails" -body {
    snmdl::spice::figures "vl_mv = nan\n" {vl_mv}
} -returnCodes error -result "figure vl_mv is not a number: 'nan'"

test spice-1.5 "an infinite figure fails" -body {
    snmdl::spice::figures "vl_mv = -inf\n" {vl_mv}
} -returnCodes error -result "figure vl_mv is not a number: '-inf'"

test spice-1.6 "a garbled figure fails" -body {
    snmdl::spice::figures "vl_mv = 33.18 mV\n" {vl_mv}
} -returnCodes error -result "figure vl_mv is not a number: '33.18 mV'"

# corner headers
set models [file join [snmdl::spice::pdk] libs.tech ngspice models]

test spice-2.1 "an unknown corner fails" -body {
    snmdl::spice::header nokit_hot
} -returnCodes error -match glob -result "unknown corner 'nokit_hot', expected one of: tt ss *"

test spice-2.2 "tt header lines" -body {
    snmdl::spice::header tt
} -result [join [list \
    ".lib $models/cornerMOSlv.lib mos_tt" \
    ".lib $models/cornerMOShv.lib mos_tt" \
    ".lib $models/cornerRES.lib res_typ" \
    ".lib $models/cornerCAP.lib cap_typ" \
    ".lib $models/cornerHBT.lib hbt_typ" \
    ".lib $models/cornerDIO.lib dio_tt" \
    ".include $models/sg13g2_bondpad.lib" \
    ".option seed=1" ".temp 25" ".param vdd=1.2" ""] \n]

test spice-2.3 "a seed loads the mismatch sections and sets the seed" -body {
    set lines [split [snmdl::spice::header ss 7] \n]
    list [lsearch -inline -all $lines *cornerMOSlv.lib*] [lsearch -inline -all $lines *cornerRES.lib*] \
        [lsearch -inline -all $lines *cornerCAP.lib*] [lsearch -inline -all $lines *cornerDIO.lib*] \
        [lrange $lines end-3 end]
} -result [list [list ".lib $models/cornerMOSlv.lib mos_ss_mismatch"] \
    [list ".lib $models/cornerRES.lib res_wcs_mismatch"] \
    [list ".lib $models/cornerCAP.lib cap_wcs_mismatch"] \
    [list ".lib $models/cornerDIO.lib dio_ss"] \
    [list ".option seed=7" ".temp 125" ".param vdd=1.08" ""]]

test spice-2.4 "every section a header loads exists in its kit file" -body {
    set missing {}
    foreach corner [dict keys $snmdl::spice::corners] {
        foreach seed {"" 3} {
            foreach line [split [snmdl::spice::header $corner $seed] \n] {
                if {![regexp {^\.lib (\S+) (\S+)$} $line -> path section]} {
                    continue
                }
                if {![file isfile $path] ||
                        ![regexp -line -nocase "^\\.lib\\s+$section\\s*\$" [slurp $path]]} {
                    lappend missing "$corner $seed: $line"
                }
            }
        }
    }
    set missing
} -result {}

test spice-2.5 "a PDK_ROOT without the kit fails" -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $out nokit]
} -body {
    snmdl::spice::header tt
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result "PDK_ROOT must point at the folder that holds ihp-sg13g2"

# runs
test spice-3.1 "a run returns what ngspice printed, in one thread" -body {
    set printed [snmdl::spice::run [file join $out divider] \
        "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = \$&vb\"\n.endc\n.end\n"]
    list [snmdl::spice::figures $printed vb] \
        [regexp -line {^set num_threads=1$} [slurp [file join $out divider .spiceinit]]] \
        [string equal $printed [slurp [file join $out divider run.out]]]
} -result {{vb 0.75} 1 1}

test spice-3.2 "a deck that ngspice cannot read fails" -body {
    snmdl::spice::run [file join $out unknown] "* unknown cell\nv1 a 0 1\nx1 a 0 nosuchcell\n.op\n.end\n"
} -returnCodes error -match glob -result "ngspice failed in *"

test spice-3.3 "an error line from a run that exits 0 fails" -body {
    snmdl::spice::run [file join $out bad_let] \
        "* bad let\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet y = nosuchvec * 2\n.endc\n.end\n"
} -returnCodes error -match glob -result "ngspice reported 'Error: *' in *"

# command-line options
test char-12.1 "an option overrides its default" -body {
    snmdl::spice::options {-workers 2 -out build/char} {-workers 1}
} -result {-workers 1 -out build/char}

test char-12.2 "an unknown option fails" -body {
    snmdl::spice::options {-workers 2} {-corner tt}
} -returnCodes error -result "unknown option -corner, expected one of: -workers"

test char-12.3 "an option without a value fails" -body {
    snmdl::spice::options {-workers 2} {-workers}
} -returnCodes error -result "option -workers has no value"

cleanupTests
