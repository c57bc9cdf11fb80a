# snmdl.tcl from a clean folder, with and without the tech file linked in
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $root snmdl.tcl]
set script [file join $root tests cases cell one.tcl]
set base [file join $root build test rcfile]
file delete -force $base

# Start Magic as the README does, in folder, and return {exitcode output}.
# environment is a dict of variables to set, or to drop where the value is
# empty; it goes through env(1), so this interpreter's env stays as it is.
proc start {folder {environment {}}} {
    file mkdir $folder
    set drop {}
    set assign [list SNMDL_TEST_OUT=[file join $folder out]]
    dict for {name value} $environment {
        if {$value eq ""} {
            lappend drop -u $name
        } else {
            lappend assign $name=$value
        }
    }
    set command [concat env $drop $assign]
    lappend command magic -dnull -noconsole -T ihp-sg13g2 -rcfile $::rcfile $::script
    set code 0
    if {[catch {exec sh -c "cd '$folder' && exec \"\$@\" < /dev/null" sh {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

proc gds_bytes {folder} {
    set fd [open [file join $folder out gds pn_inv4.gds] rb]
    set data [read $fd]
    close $fd
    return $data
}

set pdk $::env(PDK_ROOT)
set linked [file join $base linked]
file mkdir $linked
foreach tech [glob [file join $pdk ihp-sg13g2 libs.tech magic *.tech]] {
    file link -symbolic [file join $linked [file tail $tech]] $tech
}
lassign [start $linked] linked_code linked_output
lassign [start [file join $base bare]] bare_code bare_output

test rcfile-1.1 {with the tech file linked in, -T loads it} -body {
    list $linked_code [regexp -line {^TECH ihp-sg13g2$} $linked_output] \
        [string match "*Could not find file*" $linked_output]
} -result {0 1 0}

test rcfile-1.2 {without the link, -T fails and snmdl.tcl still loads the kit} -body {
    list $bare_code [regexp -line {^TECH ihp-sg13g2$} $bare_output] \
        [string match "*Could not find file 'ihp-sg13g2.tech'*" $bare_output]
} -result {0 1 1}

# Under Magic 8.3.629, "gds datestamp" after a -T start dropped the pSD
# strip from pn_inv4, so both starts must give the same bytes.
test rcfile-1.3 {both starts write the same GDS} -body {
    expr {[gds_bytes $linked] eq [gds_bytes [file join $base bare]]}
} -result 1

test rcfile-2.1 {without PDK_ROOT Magic stops with a message} -body {
    lassign [start [file join $base nopdk] {PDK_ROOT {}}] code output
    list [expr {$code != 0}] [string match "*PDK_ROOT must point*" $output]
} -result {1 1}

test rcfile-2.2 {a PDK_ROOT without ihp-sg13g2 stops Magic} -body {
    set nokit [file join $base nokit]
    file mkdir [file join $nokit nokit]
    lassign [start [file join $base wrongkit] [list PDK_ROOT $nokit]] code output
    list [expr {$code != 0}] [string match "*PDK_ROOT must point*" $output]
} -result {1 1}

cleanupTests
