# pn_aoi22 options, names, views and floor plan, without Magic
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl library.tcl]
snmdl::library::load
namespace eval snmdl {}
set snmdl::root $root
source [file join $root tcl snmdl cell.tcl]

proc params {args} {
    set params [snmdl::pn::aoi_defaults]
    foreach {option value} $args {
        dict set params [string range $option 1 end] $value
    }
    return $params
}

proc refusal {args} {
    if {[catch {snmdl::pn::aoi_check [params {*}$args]} message]} {
        return $message
    }
    return accepted
}

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# options just past each limit, off the grid, or not a number
foreach {options message} {
    {-stack_w 0.295}     {-stack_w must be a number from 0.3 to 4, not '0.295'}
    {-stack_w 4.005}     {-stack_w must be a number from 0.3 to 4, not '4.005'}
    {-stack_w 1.302}     {-stack_w 1.302 is off the 5 nm grid}
    {-stack_w wide}      {-stack_w must be a number from 0.3 to 4, not 'wide'}
    {-driver_l 0.125}    {-driver_l must be a number from 0.13 to 0.3, not '0.125'}
    {-driver_l 0.305}    {-driver_l must be a number from 0.13 to 0.3, not '0.305'}
    {-driver_l 0.132}    {-driver_l 0.132 is off the 5 nm grid}
    {-driver_l {}}       {-driver_l must be a number from 0.13 to 0.3, not ''}
    {-injector_w 0.295}  {-injector_w must be a number from 0.3 to 4, not '0.295'}
    {-injector_w 4.005}  {-injector_w must be a number from 0.3 to 4, not '4.005'}
    {-injector_w 1.002}  {-injector_w 1.002 is off the 5 nm grid}
    {-injector_w x}      {-injector_w must be a number from 0.3 to 4, not 'x'}
    {-injector_l 0.125}  {-injector_l must be a number from 0.13 to 1.0, not '0.125'}
    {-injector_l 1.005}  {-injector_l must be a number from 0.13 to 1.0, not '1.005'}
    {-injector_l 0.252}  {-injector_l 0.252 is off the 5 nm grid}
    {-injector_l long}   {-injector_l must be a number from 0.13 to 1.0, not 'long'}
} {
    test aoi-1.[join $options {}] "$options is refused" -body {
        refusal {*}$options
    } -result "pn_aoi: $message"
}

test aoi-1.ends {the ends of every range are accepted} -body {
    set refused {}
    foreach options {
        {-stack_w 0.3 -driver_l 0.13 -injector_w 0.3 -injector_l 0.13}
        {-stack_w 4 -driver_l 0.3 -injector_w 4 -injector_l 1.0}
        {-stack_w 0.3 -driver_l 0.3 -injector_w 4 -injector_l 0.13}
        {-stack_w 4 -driver_l 0.13 -injector_w 0.3 -injector_l 1.0}
    } {
        set said [refusal {*}$options]
        if {$said ne "accepted"} {
            lappend refused $options $said
        }
    }
    set refused
} -result {}

# the sizing may ask for any stack width on the grid
test aoi-1.every_stack_w {every stack width from 0.3 to 4 um has a floor plan} -body {
    set refused {}
    foreach injector {1.0 1.05 0.3 4} {
        for {set units 60} {$units <= 800} {incr units} {
            set width [expr {$units / 200.0}]
            if {[catch {snmdl::pn::aoi_plan [params -stack_w $width -injector_w $injector]} message]} {
                lappend refused "$width/$injector: $message"
            }
        }
    }
    lrange $refused 0 4
} -result {}

foreach {options name} {
    {}                                   pn_aoi22
    {-stack_w 1.4}                       pn_aoi22_w1p4
    {-stack_w 1.2}                       pn_aoi22
    {-stack_w 1.3}                       pn_aoi22_w1p3
    {-driver_l 0.15}                     pn_aoi22_l0p15
    {-injector_w 2.0}                    pn_aoi22_i2x0p25
    {-injector_l 0.13}                   pn_aoi22_i1x0p13
    {-stack_w 1.5 -driver_l 0.3 -injector_w 0.5 -injector_l 0.5} pn_aoi22_w1p5_l0p3_i0p5x0p5
    {-stack_w 1.5 -name pn_aoi22_fast}   pn_aoi22_fast
} {
    test aoi-2.[join $options {}] "[expr {$options eq "" ? "the defaults" : $options}] are named $name" -body {
        snmdl::pn::aoi_name [params {*}$options]
    } -result $name
}

test aoi-3.1 {the views give the widths of the devices} -body {
    set views [snmdl::pn::aoi_views [params -stack_w 1.45 -driver_l 0.15 -injector_w 0.8 -injector_l 0.3]]
    lmap key {stack_w driver_l injector_w injector_l functions weakest} {dict get $views $key}
} -result {1.45 0.15 0.8 0.3 {Y {!(A&B | C&D)}} {A 1 B 1 C 0 D 0}}

test aoi-3.2 {the CDL template lists each finger pair with its own middle node} -body {
    set path [file join [tcltest::temporaryDirectory] aoi.cdl]
    snmdl::write_cdl pn_aoi pn_aoi22_w2 [snmdl::pn::aoi_views [params -stack_w 2.0]] $path
    set lines [slurp $path]
    file delete $path
    lsearch -all -inline -regexp [split $lines \n] {^(\.SUBCKT|M[AB]\d)}
} -result {{.SUBCKT pn_aoi22_w2 A B C D VBP Y VDD VSS} {MA0 Y A n1a VSS sg13_lv_nmos w=0.67u l=0.13u} {MA1 Y A n1b VSS sg13_lv_nmos w=0.665u l=0.13u} {MA2 Y A n1c VSS sg13_lv_nmos w=0.665u l=0.13u} {MB0 n1a B VSS VSS sg13_lv_nmos w=0.67u l=0.13u} {MB1 n1b B VSS VSS sg13_lv_nmos w=0.665u l=0.13u} {MB2 n1c B VSS VSS sg13_lv_nmos w=0.665u l=0.13u}}

test aoi-3.4 {the library cell from the template has the devices of cells/pn_aoi22.cdl} -body {
    set path [file join [tcltest::temporaryDirectory] pn_aoi22.cdl]
    snmdl::write_cdl pn_aoi pn_aoi22 [snmdl::pn::aoi_views [params]] $path
    set devices {}
    foreach file [list $path [file join $root cells pn_aoi22.cdl]] {
        lappend devices [lsort [lsearch -all -inline -regexp [split [slurp $file] \n] {^(M|X|\.SUBCKT)}]]
    }
    file delete $path
    expr {[lindex $devices 0] eq [lindex $devices 1]}
} -result 1

test aoi-3.5 {a template line that repeats over a list the views do not give fails} -body {
    snmdl::fill "@FOR drains MN@K@ Y@K@ A VSS VSS" {} {} {}
} -returnCodes error -result {template line '@FOR drains' has no list to repeat over}

test aoi-3.3 {the Verilog model gives Y = !(A&B | C&D)} -body {
    set path [file join [tcltest::temporaryDirectory] aoi.v]
    snmdl::write_verilog pn_aoi pn_aoi22 [snmdl::pn::aoi_views [params]] $path
    set text [slurp $path]
    file delete $path
    list [regexp {module pn_aoi22 \(A, B, C, D, VBP, Y\);} $text] \
        [regexp -all -line {^\s+input (A|B|C|D|VBP);$} $text] \
        [regexp -line {^\s+assign Y = ~\(A & B \| C & D\);$} $text]
} -result {1 5 1}

# finger widths in 5 nm units
foreach {options widths} {
    {}                          {120 120}
    {-stack_w 1.3}              {130 130}
    {-stack_w 1.5}              {150 150}
    {-stack_w 1.315}            {132 131}
    {-stack_w 0.3}              60
    {-stack_w 2.0}              {134 133 133}
    {-stack_w 1.5 -injector_w 1.05} {100 100 100}
} {
    test aoi-4.[join $options {}] "[expr {$options eq "" ? "the library cell" : $options}] folds into fingers $widths" -body {
        dict get [snmdl::pn::aoi_plan [params {*}$options]] widths
    } -result $widths
}

test aoi-4.injector {injectors split into fingers of at most 1.05 um} -body {
    lmap width {1.0 1.05 1.1 2.1 4.0} {snmdl::pn::aoi_injector_fingers $width}
} -result {{1 200} {1 210} {2 110} {2 210} {4 200}}

test aoi-5.1 {cells/pn_aoi22.cdl lists every finger of the library floor plan} -body {
    set text [slurp [file join $root cells pn_aoi22.cdl]]
    set widths [dict get [snmdl::pn::aoi_plan [params]] widths]
    set width [format %gu [expr {[lindex $widths 0] / 200.0}]]
    list [llength $widths] \
        [regexp -all -line "^M\[A-D\]\\d \\S+ \[A-D\] \\S+ VSS sg13_lv_nmos w=$width l=0.13u\$" $text] \
        [regexp -all -line {^MP[A-D] [A-D] VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u$} $text] \
        [regexp -line {^\.SUBCKT pn_aoi22 A B C D VBP Y VDD VSS$} $text]
} -result {2 8 4 1}

cleanupTests
