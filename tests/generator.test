# Generator variants over a grid, checked in the kit's KLayout DRC decks
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases generator]
set out [file join $root build test generator]
file delete -force $out
file mkdir $out

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set drc [file join $cases drc.py]

# the grid: NAME FAMILY OPTIONS... a line
set grid {}
set fd [open [file join $cases grid.txt]]
foreach line [split [read $fd] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend grid [lindex $line 0] [lrange $line 1 end]
    }
}
close $fd

# inj_bias options just past each limit, off the grid, or not a number,
# with the message each must give
set refused {
    {-injector_w 0.295}  {-injector_w must lie from 0.3 to 16 um, not 0.295}
    {-injector_w 16.005} {-injector_w must lie from 0.3 to 16 um, not 16.005}
    {-injector_w 0.502}  {-injector_w 0.502 is off the 5 nm grid}
    {-injector_w wide}   {-injector_w must be a number, not 'wide'}
    {-injector_l 0.125}  {-injector_l must lie from 0.13 to 0.5 um, not 0.125}
    {-injector_l 0.505}  {-injector_l must lie from 0.13 to 0.5 um, not 0.505}
    {-injector_l 0.252}  {-injector_l 0.252 is off the 5 nm grid}
    {-resistor_l 1.495}  {-resistor_l must lie from 1.5 to 8 um, not 1.495}
    {-resistor_l 8.005}  {-resistor_l must lie from 1.5 to 8 um, not 8.005}
    {-resistor_l 6.001}  {-resistor_l 6.001 is off the 5 nm grid}
    {-resistor_l {}}     {-resistor_l must be a number, not ''}
    {-resistor_w 0.495}  {the layout is drawn for -resistor_w 0.5 um only, not 0.495}
    {-resistor_w 0.505}  {the layout is drawn for -resistor_w 0.5 um only, not 0.505}
}

# one Magic run draws the grid and tries the refused options
set ::env(SNMDL_TEST_OUT) $out
set ::env(SNMDL_TEST_GRID) [file join $cases grid.txt]
set ::env(SNMDL_TEST_REFUSED) [dict keys $refused]
set magic_log [file join $out magic.log]
set magic_ended ""
if {[catch {exec magic -dnull -noconsole -rcfile [file join $root snmdl.tcl] \
        [file join $cases build.tcl] < /dev/null 2>@1} log options]} {
    set magic_ended "Magic ended with [dict get $options -errorcode]"
}
set fd [open $magic_log w]
puts $fd "# Magic output of tests/cases/generator/build.tcl, written by tests/generator.test"
puts $fd $log
close $fd

set built [dict create]
set failed [dict create]
foreach line [split $log \n] {
    if {[regexp {^BUILT (\S+) (\S+)$} $line -> name cell]} {
        dict set built $name $cell
    } elseif {[regexp {^FAILED (\S+) (.*)$} $line -> name message]} {
        dict set failed $name $message
    }
}

# drc.py's output, or its error line as an error
proc run {args} {
    if {[catch {exec $::python $::drc {*}$args 2>@1} result]} {
        return -code error [regsub {\nchild process exited abnormally$} $result {}]
    }
    return $result
}

# kit DRC over everything that was built; any other line is an error
set markers [dict create]
set unplaced {}
set checked 0
set drc_error ""
if {[dict size $built] == 0} {
    set drc_error "nothing was built"
} elseif {[catch {run check $out {*}[dict keys $built]} report]} {
    set drc_error $report
} else {
    foreach line [split $report \n] {
        if {[regexp {^DRC (\S+) (\S+ \S+ \S+)$} $line -> name marker]} {
            dict lappend markers $name $marker
        } elseif {[regexp {^UNPLACED (.*)$} $line -> marker]} {
            lappend unplaced $marker
        } elseif {[regexp {^CHECKED (\d+)$} $line -> checked]} {
        } else {
            set drc_error "unparsed line from drc.py: $line"
            break
        }
    }
    if {$drc_error eq "" && $checked != [dict size $built]} {
        set drc_error "drc.py checked $checked of [dict size $built] variants"
    }
}

# the DRC markers of one variant, as "RULE X Y" in its own um
proc drc_of {name} {
    if {![dict exists $::built $name]} {
        if {[dict exists $::failed $name]} {
            return "not built: [dict get $::failed $name]"
        }
        return "not built: Magic printed nothing for it $::magic_ended (see $::magic_log)"
    }
    if {$::drc_error ne ""} {
        return "DRC did not run: $::drc_error"
    }
    if {[dict exists $::markers $name]} {
        return [dict get $::markers $name]
    }
    return {}
}

foreach {name options} $grid {
    test generator-1.$name "$options is DRC-clean" -body {
        drc_of $name
    } -result {}
}

# every view of every variant, written and not empty
foreach {name options} $grid {
    test generator-4.$name "$options writes every view" -body {
        if {![dict exists $built $name]} {
            return "not built"
        }
        set cell [dict get $built $name]
        set missing {}
        foreach view [list mag/$cell.mag gds/$cell.gds cdl/$cell.cdl lef/$cell.lef verilog/$cell.v] {
            if {![file exists [file join $out $view]] || [file size [file join $out $view]] == 0} {
                lappend missing $view
            }
        }
        set missing
    } -result {}
}

# the row template on every variant
source [file join $root template.tcl]
foreach {name options} $grid {
    test generator-5.$name "$options meets the row template" -body {
        if {![dict exists $built $name]} {
            return "not built"
        }
        snmdl::template::check [file join $out gds [dict get $built $name].gds]
    } -result {}
}

test generator-1.unplaced {every marker lies on a variant} -body {
    if {$drc_error ne ""} {
        return "DRC did not run: $drc_error"
    }
    set unplaced
} -result {}

foreach {options message} $refused {
    test generator-2.[join $options {}] "inj_bias $options is refused" -body {
        set said "not refused"
        foreach line [split $log \n] {
            if {[string first "REFUSED $options: " $line] == 0} {
                set said [string range $line [string length "REFUSED $options: "] end]
            }
        }
        set said
    } -result "inj_bias: $message"
}

# the marker map of drc.py on hand-written reports
proc map {placement args} {
    set reports {}
    foreach report $args {
        lappend reports [file join $::cases $report]
    }
    run map [file join $::cases $placement] {*}$reports
}

test generator-3.1 {markers go to their variant in its own um, one just past the region is unplaced} -body {
    map placement.txt markers.lyrdb
} -result {DRC a Cnt.b 3.993 0.980
DRC b M1.b 1.500 5.890
DRC a M1.b 15.505 4.785
UNPLACED M1.b 15.530 5.005
CHECKED 2}

test generator-3.2 {a marker with no shape is an error} -body {
    map placement.txt noshape.lyrdb
} -returnCodes error -match glob -result {ERROR report *noshape.lyrdb: a M1.b marker has no shape to place}

test generator-3.3 {a report cut short is an error} -body {
    map placement.txt garbled.lyrdb
} -returnCodes error -match glob -result {ERROR report *garbled.lyrdb cannot be read:*}

test generator-3.4 {a missing report is an error} -body {
    map placement.txt markers.lyrdb no_such_report.lyrdb
} -returnCodes error -match glob -result {ERROR no report *no_such_report.lyrdb}

test generator-3.5 {a garbled placement is an error} -body {
    map placement_garbled.txt markers.lyrdb
} -returnCodes error -match glob -result {ERROR *placement_garbled.txt:2: expected NAME DX DY X1 Y1 X2 Y2}

test generator-3.6 {a variant with no GDS is an error} -body {
    run check $out no_such_variant
} -returnCodes error -match glob -result {ERROR no GDS for no_such_variant:*}

cleanupTests
