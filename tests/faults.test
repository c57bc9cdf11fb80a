# The fault patches: each applies to a copy, and each F2 copy still passes the LVS match
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set faults [file join $root tests cases faults]
set base [file join $root build test faults]
file delete -force $base
file mkdir $base

# A copy of the project's files (tracked and new, as git lists them) with
# one patch applied. Returns the copy's folder.
proc patched {patch} {
    set copy [file join $::base [file rootname [file tail $patch]]]
    file mkdir $copy
    exec sh -c {cd "$1" && git ls-files -z --cached --others --exclude-standard \
        | xargs -0 tar cf - | (cd "$2" && tar xf -)} sh $::root $copy
    exec patch -p1 -d $copy -i $patch
    return $copy
}

# make cells and the LVS match of pn_inv4 in a copy: {exitcode last-line}
proc match {copy} {
    set code 0
    if {[catch {exec sh -c {cd "$1" && make cells > cells.out 2>&1 \
            && signoff extract signoff/snmdl.toml pn_inv4 2>&1} sh $copy} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    return [list $code [lindex [split [string trim $out] \n] end]]
}

set patches [lsort [glob -directory $faults *.patch]]

test faults-1.1 {there are the F1, both F2 and the stale Liberty patches} -body {
    lmap patch $patches {file tail $patch}
} -result {f1_drain_open.patch f2_injector_x12.patch f2_injector_x4.patch stale_liberty.patch}

foreach patch $patches {
    set name [file rootname [file tail $patch]]
    test faults-2.$name "$name says it is a deliberate test bug" -body {
        set fd [open $patch]
        set first [gets $fd]
        close $fd
        string match "Deliberate test bug*" $first
    } -result 1

    test faults-3.$name "$name applies to the project" -body {
        exec patch -p1 --dry-run -d $root -i $patch
        return ok
    } -result ok
}

# DR19: the DC gate, not a short, must catch F2
foreach name {f2_injector_x4 f2_injector_x12} {
    test faults-4.$name "$name still passes the LVS match" -body {
        match [patched [file join $faults $name.patch]]
    } -result {0 {wrote build/extracted/pn_inv4.spice}}
}

# and F1 must not
test faults-5.1 {f1_drain_open fails the LVS match} -body {
    lindex [match [patched [file join $faults f1_drain_open.patch]]] 0
} -match regexp -result {^[1-9]}

# The recheck must see a table that no longer fits the netlist. It runs on
# the netlists that make char extracted in the project's own build.
test faults-6.1 {stale_liberty fails the recheck} -body {
    set copy [patched [file join $faults stale_liberty.patch]]
    set code [catch {exec tclsh [file join $root tcl char recheck.tcl] -lib [file join $copy lib] \
        -extracted [file join $root build extracted] -out [file join $copy build recheck] \
        -config [file join $copy signoff snmdl.toml]} out]
    list $code [lsearch -all -inline [split $out \n] FAIL*]
} -result {1 {{FAIL pn_inv4/tt/delay/A-Y0/fall: slew 10 ps, load 20 fF: Liberty 79.01 ps, ngspice 71.83 ps over 1 side state}}}

cleanupTests
