# snmdl::cell pn_inv: drains 1 to 4 at ratios 1, 2 and 4, all views written
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template.tcl]
set out [file join $root build test cell]
file delete -force $out
file mkdir $out

# one Magic run builds every variant and tries the bad options
set ::env(SNMDL_TEST_OUT) $out
set log [exec magic -dnull -noconsole -rcfile [file join $root snmdl.tcl] \
    [file join $root tests cases cell variants.tcl] < /dev/null 2>@1]
set built [dict create]
foreach line [split $log \n] {
    if {[regexp {^BUILT (\d+) (\S+) (\S+)$} $line -> drains ratio name]} {
        dict set built "$drains $ratio" $name
    }
}

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

foreach drains {1 2 3 4} {
    foreach ratio {1 2 4} {
        set id $drains.$ratio
        set name [expr {[dict exists $built "$drains $ratio"] ? [dict get $built "$drains $ratio"] : "none"}]

        test cell-1.$id "drains $drains ratio $ratio: every view is written" -body {
            set missing {}
            foreach view [list mag/$name.mag gds/$name.gds cdl/$name.cdl lef/$name.lef verilog/$name.v] {
                if {![file exists [file join $out $view]] || [file size [file join $out $view]] == 0} {
                    lappend missing $view
                }
            }
            set missing
        } -result {}

        test cell-2.$id "drains $drains ratio $ratio: CDL lists one driver a drain" -body {
            set text [slurp [file join $out cdl $name.cdl]]
            set width [format %gu [expr {round($ratio * 1.0 / 0.25 * 0.13 * 200) / 200.0}]]
            list [regexp -all -line "^MN\\d+ Y\\d* A VSS VSS sg13_lv_nmos w=$width l=0.13u\$" $text] \
                [regexp -all -line {^MP0 A VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u$} $text]
        } -result [list $drains 1]

        test cell-3.$id "drains $drains ratio $ratio: LEF size, site and output pins" -body {
            set text [slurp [file join $out lef $name.lef]]
            regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height
            set sites [expr {$width / 0.48}]
            list [expr {abs($sites - round($sites)) < 1e-6}] $height \
                [regexp -all {PIN Y\d*\n} $text] [regexp -all {SITE CoreSite} $text] \
                [regexp -all "MACRO $name\n" $text]
        } -result [list 1 3.780 $drains 1 1]

        test cell-4.$id "drains $drains ratio $ratio: GDS meets the template" -body {
            snmdl::template::check [file join $out gds $name.gds]
        } -result {}

        test cell-5.$id "drains $drains ratio $ratio: Verilog has one inverter a drain" -body {
            regexp -all -line {^\s+assign Y\d* = ~A;$} [slurp [file join $out verilog $name.v]]
        } -result $drains
    }
}

foreach options {
    {-drains 0} {-drains 9} {-drains two} {-ratio abc} {-ratio 0.2} {-ratio 8.5}
    {-colour red} {-drains} {-ratio 2 -driver_w 1.0} {-driver_w 0.25} {-driver_w 4.05}
    {-driver_w 0.603} {-injector_w 0.25} {-injector_w 16.5} {-injector_w 2.57}
    {-injector_l 0.12} {-injector_l 0.2525} {-driver_l 0.35} {-ratio 0.3 -injector_w 0.3}
} {
    test cell-6.[join $options {}] "$options is refused" -body {
        expr {[string first "REFUSED $options\n" "$log\n"] >= 0}
    } -result 1
}

# names say what differs from the library cell
foreach {options name} {
    {-drains 4} pn_inv4
    {-drains 4 -driver_w 0.8} pn_inv4_w0p8
    {-drains 2 -injector_w 4.0} pn_inv2_i4x0p25
    {-drains 1 -injector_w 0.5 -injector_l 0.13} pn_inv1_i0p5x0p13
} {
    test cell-8.[join $options {}] "$options is named $name" -body {
        expr {[string first "NAMED $options -> $name\n" "$log\n"] >= 0}
    } -result 1
}

# a wide injector is folded: the CDL keeps one device, the layout has
# one gate a finger
test cell-9.1 {an injector of 4 um is drawn as four fingers} -body {
    set text [slurp [file join $out cdl pn_inv2_i4x0p25.cdl]]
    regexp -line {^MP0 A VBP VDD VDD sg13_lv_pmos w=4.0u l=0.25u$} $text
} -result 1

test cell-6.family {an unknown family is refused} -body {
    expr {[string first "REFUSED family nokit_inv" $log] >= 0}
} -result 1

# the hand-written library schematic and the template agree
test cell-7.1 {pn_inv4 from the template has the devices of cells/pn_inv4.cdl} -body {
    set devices {}
    foreach path [list [file join $out cdl pn_inv4.cdl] [file join $root cells pn_inv4.cdl]] {
        set lines [lsearch -all -inline -regexp [split [slurp $path] \n] {^(M|X|\.SUBCKT)}]
        lappend devices [lsort $lines]
    }
    expr {[lindex $devices 0] eq [lindex $devices 1]}
} -result 1

cleanupTests
