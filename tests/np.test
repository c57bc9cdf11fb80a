# np_oai22 options, names, views and floor plan, and the draw mirror, without Magic
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl library.tcl]
snmdl::library::load
namespace eval snmdl {}
set snmdl::root $root
source [file join $root tcl snmdl cell.tcl]

proc params {args} {
    set params [snmdl::np::oai_defaults]
    foreach {option value} $args {
        dict set params [string range $option 1 end] $value
    }
    return $params
}

proc refusal {args} {
    if {[catch {snmdl::np::oai_check [params {*}$args]} message]} {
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

# The device lines of a netlist as lists of words
proc devices {text} {
    lmap line [lsearch -all -inline -regexp [split $text \n] {^M}] {
        regexp -all -inline {\S+} $line
    }
}

# A Liberty function or Verilog expression of A to D, 0 or 1 at the
# input state given as a dict
proc truth {expression state} {
    if {![regexp {^[A-D01!~&|() ]+$} $expression]} {
        error "'$expression' is not made of A to D, !, ~, &, | and parentheses"
    }
    # Tcl's ~ is bitwise (~1 is -2), so it becomes !, which gives the same on 0 and 1
    expr [string map {~ !} [string map $state $expression]]
}

# The output over all 16 input states, A the most significant
proc truth_table {expression} {
    set bits ""
    for {set state 0} {$state < 16} {incr state} {
        set levels [dict create]
        foreach port {A B C D} shift {3 2 1 0} {
            dict set levels $port [expr {($state >> $shift) & 1}]
        }
        append bits [truth $expression $levels]
    }
    return $bits
}

# ---------------------------------------------------------------- options

# options just past each limit, off the grid, or not a number
foreach {options message} {
    {-stack_w 0.295}     {-stack_w must be a number from 0.3 to 6, not '0.295'}
    {-stack_w 6.005}     {-stack_w must be a number from 0.3 to 6, not '6.005'}
    {-stack_w 3.002}     {-stack_w 3.002 is off the 5 nm grid}
    {-stack_w wide}      {-stack_w must be a number from 0.3 to 6, not 'wide'}
    {-stack_w NaN}       {-stack_w must be a number from 0.3 to 6, not 'NaN'}
    {-driver_l 0.125}    {-driver_l must be a number from 0.13 to 0.3, not '0.125'}
    {-driver_l 0.305}    {-driver_l must be a number from 0.13 to 0.3, not '0.305'}
    {-driver_l 0.132}    {-driver_l 0.132 is off the 5 nm grid}
    {-driver_l {}}       {-driver_l must be a number from 0.13 to 0.3, not ''}
    {-injector_w 0.295}  {-injector_w must be a number from 0.3 to 4, not '0.295'}
    {-injector_w 4.005}  {-injector_w must be a number from 0.3 to 4, not '4.005'}
    {-injector_w 2.042}  {-injector_w 2.042 is off the 5 nm grid}
    {-injector_w x}      {-injector_w must be a number from 0.3 to 4, not 'x'}
    {-injector_w 3.13}   {an injector of 3.13 um does not split into equal fingers of 0.3 to 0.79 um on the 5 nm grid}
    {-injector_l 0.125}  {-injector_l must be a number from 0.13 to 1.0, not '0.125'}
    {-injector_l 1.005}  {-injector_l must be a number from 0.13 to 1.0, not '1.005'}
    {-injector_l 0.202}  {-injector_l 0.202 is off the 5 nm grid}
    {-injector_l long}   {-injector_l must be a number from 0.13 to 1.0, not 'long'}
} {
    test np-1.[join $options {}] "$options is refused" -body {
        refusal {*}$options
    } -result "np_oai: $message"
}

test np-1.ends {the ends of every range are accepted} -body {
    set refused {}
    foreach options {
        {-stack_w 0.3 -driver_l 0.13 -injector_w 0.3 -injector_l 0.13}
        {-stack_w 6 -driver_l 0.3 -injector_w 4 -injector_l 1.0}
        {-stack_w 0.3 -driver_l 0.3 -injector_w 4 -injector_l 0.13}
        {-stack_w 6 -driver_l 0.13 -injector_w 0.3 -injector_l 1.0}
    } {
        set said [refusal {*}$options]
        if {$said ne "accepted"} {
            lappend refused $options $said
        }
    }
    set refused
} -result {}

test np-1.every_stack_w {every stack width from 0.3 to 6 um has a floor plan} -body {
    set refused {}
    foreach injector {2.04 0.3 4} {
        for {set units 60} {$units <= 1200} {incr units} {
            set width [expr {$units / 200.0}]
            if {[catch {snmdl::np::oai_check [params -stack_w $width -injector_w $injector]} message]} {
                lappend refused "$width/$injector: $message"
            }
        }
    }
    lrange $refused 0 4
} -result {}

# ---------------------------------------------------------------- names

foreach {options name} {
    {}                                   np_oai22
    {-stack_w 2.7}                       np_oai22
    {-stack_w 4.5}                       np_oai22_w4p5
    {-stack_w 2.405}                     np_oai22_w2p405
    {-driver_l 0.15}                     np_oai22_l0p15
    {-injector_w 1.8}                    np_oai22_i1p8x0p2
    {-injector_l 0.5}                    np_oai22_i2p04x0p5
    {-stack_w 6 -driver_l 0.3 -injector_w 4 -injector_l 1.0} np_oai22_w6_l0p3_i4x1
    {-stack_w 1.5 -name np_oai22_slow}   np_oai22_slow
} {
    test np-2.[join $options {}] "[expr {$options eq "" ? "the defaults" : $options}] are named $name" -body {
        snmdl::np::oai_name [params {*}$options]
    } -result $name
}

# ---------------------------------------------------------------- views

test np-3.1 {the ports and their kinds in schematic order} -body {
    dict get [snmdl::np::oai_views [params]] ports
} -result {A nin B nin C nin D nin VBN bias Y pout VDD power VSS ground}

test np-3.2 {the views give the function, the weakest path and the sizes} -body {
    set views [snmdl::np::oai_views [params -stack_w 2.5 -driver_l 0.15 -injector_w 0.8 -injector_l 0.3]]
    lmap key {stack_w driver_l injector_w injector_l functions weakest} {dict get $views $key}
} -result {2.5 0.15 0.8 0.3 {Y {!((A|B) & (C|D))}} {A 0 B 0 C 1 D 1}}

test np-3.3 {the weakest path pulls Y up through one stack alone} -body {
    set views [snmdl::np::oai_views [params]]
    set weakest [dict get $views weakest]
    set on {}
    foreach {first second} {A B C D} {
        lappend on [expr {![dict get $weakest $first] && ![dict get $weakest $second]}]
    }
    list [truth [dict get $views functions Y] $weakest] $on
} -result {1 {1 0}}

test np-3.4 {the finger widths of the library cell and of unequal fingers} -body {
    lmap options {{} {-stack_w 2.405}} {
        lmap item [dict get [snmdl::np::oai_views [params {*}$options]] repeats fingers] {
            dict get $item @W@
        }
    }
} -result {{0.9u 0.9u 0.9u} {0.805u 0.8u 0.8u}}

test np-3.5 {the library gives np_oai22 the views of the defaults} -body {
    expr {[snmdl::library::views np_oai22] eq [snmdl::np::oai_views [params]]}
} -result 1

# ---------------------------------------------------------------- CDL

test np-4.1 {the CDL template lists each finger pair with its own middle node} -body {
    set path [file join [tcltest::temporaryDirectory] np.cdl]
    snmdl::write_cdl np_oai np_oai22_w2p405 [snmdl::np::oai_views [params -stack_w 2.405]] $path
    set text [slurp $path]
    file delete $path
    lsearch -all -inline -regexp [split $text \n] {^(\.SUBCKT|M[A-D]\d)}
} -result {{.SUBCKT np_oai22_w2p405 A B C D VBN Y VDD VSS} {MA0 Y A n1a VDD sg13_lv_pmos w=0.805u l=0.13u} {MA1 Y A n1b VDD sg13_lv_pmos w=0.8u l=0.13u} {MA2 Y A n1c VDD sg13_lv_pmos w=0.8u l=0.13u} {MB0 n1a B VDD VDD sg13_lv_pmos w=0.805u l=0.13u} {MB1 n1b B VDD VDD sg13_lv_pmos w=0.8u l=0.13u} {MB2 n1c B VDD VDD sg13_lv_pmos w=0.8u l=0.13u} {MC0 Y C n2a VDD sg13_lv_pmos w=0.805u l=0.13u} {MC1 Y C n2b VDD sg13_lv_pmos w=0.8u l=0.13u} {MC2 Y C n2c VDD sg13_lv_pmos w=0.8u l=0.13u} {MD0 n2a D VDD VDD sg13_lv_pmos w=0.805u l=0.13u} {MD1 n2b D VDD VDD sg13_lv_pmos w=0.8u l=0.13u} {MD2 n2c D VDD VDD sg13_lv_pmos w=0.8u l=0.13u}}

# Every net that is not a port joins exactly two devices: finger K of
# A and of B, or of C and of D
foreach {options nodes} {{} 6 {-stack_w 0.3} 2 {-stack_w 6} 12} {
    test np-4.2.[join $options {}] "[expr {$options eq "" ? "the library cell" : $options}] has $nodes middle nodes of one finger pair each" -body {
        set path [file join [tcltest::temporaryDirectory] np.cdl]
        snmdl::write_cdl np_oai np_oai22 [snmdl::np::oai_views [params {*}$options]] $path
        set text [slurp $path]
        file delete $path
        set joined [dict create]
        foreach device [devices $text] {
            lassign $device name drain gate source
            foreach net [list $drain $source] {
                if {$net ni {A B C D VBN Y VDD VSS}} {
                    dict lappend joined $net $name
                }
            }
        }
        set wrong {}
        dict for {net names} $joined {
            if {![regexp {^M([AC])(\d+) M([BD])(\d+)$} [lsort $names] -> first k second j]
                    || $k != $j || [string map {A B C D} $first] ne $second} {
                lappend wrong $net $names
            }
        }
        list [dict size $joined] $wrong
    } -result [list $nodes {}]
}

test np-4.3 {PMOS stacks sit on the VDD bulk, NMOS injectors from each input to VSS} -body {
    set path [file join [tcltest::temporaryDirectory] np.cdl]
    snmdl::write_cdl np_oai np_oai22 [snmdl::np::oai_views [params]] $path
    set text [slurp $path]
    file delete $path
    set count [dict create]
    set wrong {}
    foreach device [devices $text] {
        lassign $device name drain gate source bulk model
        dict incr count $model
        switch -- $model {
            sg13_lv_pmos {set good [expr {$bulk eq "VDD"}]}
            sg13_lv_nmos {set good [expr {"$gate $source $bulk" eq "VBN VSS VSS" && $name eq "MN$drain"}]}
            default      {set good 0}
        }
        if {!$good} {
            lappend wrong $device
        }
    }
    list $count $wrong
} -result {{sg13_lv_nmos 4 sg13_lv_pmos 12} {}}

# the hand file lists its devices in another order
test np-4.4 {the library cell from the template has exactly the devices of cells/np_oai22.cdl} -body {
    set path [file join [tcltest::temporaryDirectory] np_oai22.cdl]
    snmdl::write_cdl np_oai np_oai22 [snmdl::np::oai_views [params]] $path
    set devices {}
    foreach file [list $path [file join $root cells np_oai22.cdl]] {
        lappend devices [lsort [lsearch -all -inline -regexp [split [slurp $file] \n] {^(M|X|\.SUBCKT)}]]
    }
    file delete $path
    list [llength [lindex $devices 1]] [expr {[lindex $devices 0] eq [lindex $devices 1]}]
} -result {17 1}

test np-4.5 {cells/np_oai22.cdl lists every finger of the library floor plan} -body {
    set text [slurp [file join $root cells np_oai22.cdl]]
    set widths [dict get [snmdl::np::oai_check [params]] widths]
    set width [expr {[lindex $widths 0] / 200.0}]u
    list [llength $widths] \
        [regexp -all -line "^M\[A-D\]\\d \\S+ \[A-D\] \\S+ VDD sg13_lv_pmos w=$width l=0.13u\$" $text] \
        [regexp -all -line {^MN[A-D] [A-D] VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u$} $text] \
        [regexp -line {^\.SUBCKT np_oai22 A B C D VBN Y VDD VSS$} $text]
} -result {3 12 4 1}

# ---------------------------------------------------------------- Verilog

test np-5.1 {the Verilog model gives Y = ~((A | B) & (C | D))} -body {
    set path [file join [tcltest::temporaryDirectory] np.v]
    snmdl::write_verilog np_oai np_oai22 [snmdl::np::oai_views [params]] $path
    set text [slurp $path]
    file delete $path
    list [regexp {module np_oai22 \(A, B, C, D, VBN, Y\);} $text] \
        [regexp -all -line {^\s+input (A|B|C|D|VBN);$} $text] \
        [regexp -all -line {^\s+output Y;$} $text] \
        [regexp -line {^\s+assign Y = ~\(\(A \| B\) & \(C \| D\)\);$} $text]
} -result {1 5 1 1}

# Y is high when A and B are both low, or C and D are
test np-5.2 {the Verilog expression and the function agree on all 16 input states} -body {
    set views [snmdl::np::oai_views [params]]
    set path [file join [tcltest::temporaryDirectory] np.v]
    snmdl::write_verilog np_oai np_oai22 $views $path
    set text [slurp $path]
    file delete $path
    if {![regexp -line {^\s+assign Y = (.+);$} $text -> expression]} {
        error "no assign to Y in the Verilog model"
    }
    list [truth_table $expression] [truth_table [dict get $views functions Y]]
} -result {1111100010001000 1111100010001000}

# ---------------------------------------------------------------- folding

# injector fingers: count and width in 5 nm units
foreach {width fingers} {0.3 {1 60} 0.79 {1 158} 0.8 {2 80} 1.8 {3 120} 2.04 {3 136} 4.0 {8 100}} {
    test np-6.$width "an injector of $width um folds into [lindex $fingers 0] as in nn_buf" -body {
        set levels [snmdl::pn::aoi_levels [params -injector_w $width] [snmdl::np::oai_style]]
        list [dict get $levels injector_count] [dict get $levels injector_units] \
            [snmdl::nn::injector_fingers $width]
    } -result [list {*}$fingers $fingers]
}

# stack finger widths in 5 nm units
foreach {options widths} {
    {}                               {180 180 180}
    {-stack_w 2.405}                 {161 160 160}
    {-stack_w 6}                     {200 200 200 200 200 200}
    {-stack_w 1.2 -injector_w 0.3}   240
    {-stack_w 1.205 -injector_w 0.3} {121 120}
    {-stack_w 0.3}                   60
} {
    test np-6.[join $options {}] "[expr {$options eq "" ? "the library cell" : $options}] folds into stack fingers $widths" -body {
        dict get [snmdl::np::oai_check [params {*}$options]] widths
    } -result $widths
}

test np-6.stack_finger_max {no PMOS stack finger is wider than 1.20 um} -body {
    set widest 0
    foreach injector {0.3 0.79 0.8 2.04 4.0} {
        for {set units 60} {$units <= 1200} {incr units} {
            set levels [snmdl::pn::aoi_levels \
                [params -stack_w [expr {$units / 200.0}] -injector_w $injector] [snmdl::np::oai_style]]
            set widest [expr {max($widest, [tcl::mathfunc::max {*}[dict get $levels widths]])}]
        }
    }
    set widest
} -result 240

# ---------------------------------------------------------------- mirror

# Stand-ins for the Magic commands that the draw procedures call, each
# recording its arguments in ::drawn. They are removed after every test
# that sets them up.
set magic {box paint label port units property}

proc stub_magic {} {
    foreach command $::magic {
        if {[info commands ::$command] ne ""} {
            error "::$command is defined already"
        }
        proc ::$command {args} "lappend ::drawn \[list $command {*}\$args\]"
    }
    set ::drawn {}
    snmdl::draw::reset_boxes
}

proc unstub_magic {} {
    foreach command $::magic {
        if {[info commands ::$command] ne ""} {
            rename ::$command {}
        }
    }
    set snmdl::draw::mirrored 0
}

# The painted rectangles as {layer x1 y1 x2 y2}, in um as given to Magic
proc painted {} {
    set shapes {}
    set box {}
    foreach call $::drawn {
        switch -- [lindex $call 0] {
            box   {set box [string map {um ""} [lrange $call 2 5]]}
            paint {lappend shapes [list [lindex $call 1] {*}$box]}
        }
    }
    return $shapes
}

proc rounded {rect} {
    lmap value $rect {format %.3f $value}
}

test np-7.1 {placed gives a rectangle as it is while not mirrored} -body {
    snmdl::draw::placed 0.5 0.48 1.0 1.48
} -result {0.5 0.48 1.0 1.48}

test np-7.2 {placed reflects y about the middle of the 3.78 um row while mirrored} -body {
    snmdl::draw::mirror 1 {
        lmap rect {{0.5 0.48 1.0 1.48} {0 0 2 1.89} {0 0 2 3.78} {-0.2 -0.22 0.2 0.22}} {
            rounded [snmdl::draw::placed {*}$rect]
        }
    }
} -result {{0.500 2.300 1.000 3.300} {0.000 1.890 2.000 3.780} {0.000 0.000 2.000 3.780} {-0.200 3.560 0.200 4.000}}

test np-7.3 {placing a reflected rectangle again gives it back} -body {
    snmdl::draw::mirror 1 {
        rounded [snmdl::draw::placed {*}[snmdl::draw::placed 0.35 0.67 1.07 2.035]]
    }
} -result {0.350 0.670 1.070 2.035}

test np-7.4 {mirror runs the script in the caller, returns its result and restores the state} -body {
    set before $snmdl::draw::mirrored
    set result [snmdl::draw::mirror 1 {
        set inside $snmdl::draw::mirrored
        expr {6 * 7}
    }]
    list $before $inside $result $snmdl::draw::mirrored
} -result {0 1 42 0}

test np-7.5 {an error in the script propagates and the state is restored} -body {
    set code [catch {snmdl::draw::mirror 1 {error "no room" {} {SNMDL ROOM}}} message options]
    list $code $message [dict get $options -errorcode] $snmdl::draw::mirrored
} -result {1 {no room} {SNMDL ROOM} 0}

test np-7.6 {mirror 0 inside mirror 1 places unmirrored and gives the state back} -body {
    snmdl::draw::mirror 1 {
        set outer $snmdl::draw::mirrored
        set inner [snmdl::draw::mirror 0 {
            list $snmdl::draw::mirrored [rounded [snmdl::draw::placed 0 0.48 1 1.48]]
        }]
        set after $snmdl::draw::mirrored
        set again [rounded [snmdl::draw::placed 0 0.48 1 1.48]]
    }
    list $outer $inner $after $again $snmdl::draw::mirrored
} -result {1 {0 {0.000 0.480 1.000 1.480}} 1 {0.000 2.300 1.000 3.300} 0}

test np-7.7 {mirror restores a mirrored state after an error too} -setup {
    set snmdl::draw::mirrored 1
} -body {
    catch {snmdl::draw::mirror 0 {error inner}}
    set snmdl::draw::mirrored
} -cleanup {
    set snmdl::draw::mirrored 0
} -result 1

proc returns_early {} {
    snmdl::draw::mirror 1 {
        return early
    }
    return late
}

test np-7.8 {a return in the script returns from the caller} -body {
    list [returns_early] $snmdl::draw::mirrored
} -result {early 0}

test np-7.9 {a break in the script ends the caller's loop} -body {
    set seen {}
    foreach k {1 2 3} {
        snmdl::draw::mirror 1 {
            if {$k == 2} {
                break
            }
        }
        lappend seen $k
    }
    list $seen $snmdl::draw::mirrored
} -result {1 0}

# layer swap, each way
foreach {layer painted} {
    ndiff pdiff  pdiff ndiff  nmos pmos  pmos nmos  ndc pdc  pdc ndc
    psubdiff nsubdiff  nsubdiff psubdiff  psc nsc  nsc psc
    poly poly  pc pc  metal1 metal1
} {
    test np-7.swap.$layer "mirrored rect paints $layer as $painted" -setup {
        stub_magic
    } -body {
        snmdl::draw::mirror 1 {
            snmdl::draw::rect $layer 0.2 0.48 1.0 1.48
        }
        painted
    } -cleanup {
        unstub_magic
    } -result [list [list $painted 0.200 2.300 1.000 3.300]]
}

test np-7.swap.off {rect paints every layer as given while not mirrored} -setup {
    stub_magic
} -body {
    set layers {ndiff pdiff nmos pmos ndc pdc psubdiff nsubdiff psc nsc poly pc metal1}
    foreach layer $layers {
        snmdl::draw::rect $layer 0.2 0.48 1.0 1.48
    }
    list [expr {[lmap shape [painted] {lindex $shape 0}] eq $layers}] [lsort -unique [lmap shape [painted] {lrange $shape 1 end}]]
} -cleanup {
    unstub_magic
} -result {1 {{0.200 0.480 1.000 1.480}}}

test np-7.pin {a pin is reflected while mirrored} -setup {
    stub_magic
} -body {
    snmdl::draw::mirror 1 {
        snmdl::draw::pin VBN 5 0.22 0.48 0.48 2.0 input signal
    }
    lrange $::drawn 0 1
} -cleanup {
    unstub_magic
} -result {{box values 0.220um 1.780um 0.480um 3.300um} {label VBN c metal1}}

test np-7.frame {the row frame and the rail pins are the same whether mirrored or not} -setup {
    stub_magic
} -body {
    snmdl::draw::row_frame 2.4
    snmdl::draw::rail_pins 7 2.4
    set plain [list $::drawn [snmdl::draw::boxes]]
    set ::drawn {}
    snmdl::draw::reset_boxes
    snmdl::draw::mirror 1 {
        snmdl::draw::row_frame 2.4
        snmdl::draw::rail_pins 7 2.4
    }
    set mirrored [list $::drawn [snmdl::draw::boxes]]
    list [expr {$plain eq $mirrored}] [lsearch -inline -index 0 [painted] nwell] \
        [lsearch -all -inline -index 0 $::drawn label]
} -cleanup {
    unstub_magic
} -result {1 {nwell -0.240 1.750 2.640 4.170} {{label VDD c metal1} {label VSS c metal1}}}

# The whole cell drawn through the stand-ins: PMOS stacks inside the
# NWell, 0.31 um clear of its edge, NMOS injectors as far below it, and
# the pins of the schematic
foreach {options pmos nmos} {
    {}                                                    12 12
    {-stack_w 6 -driver_l 0.3 -injector_w 4 -injector_l 1.0} 20 32
    {-stack_w 0.3 -injector_w 0.3 -injector_l 0.13}       4 4
    {-stack_w 1.2 -injector_w 0.3}                        4 4
    {-stack_w 6 -injector_w 0.79}                         28 4
} {
    test np-8.[join $options {}] "[expr {$options eq "" ? "the library cell" : $options}] draws $pmos PMOS and $nmos NMOS fingers on their own sides of the NWell" -setup {
        stub_magic
    } -body {
        snmdl::np::oai_draw [params {*}$options]
        set edge [dict get [snmdl::template::values] nwell_bottom]
        set count [dict create pmos 0 nmos 0]
        set wrong {}
        foreach shape [painted] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer in {pmos pdiff pdc}} {
                set good [expr {$y1 >= $edge + 0.31 - 1e-6 && $y2 <= 3.30 + 1e-6}]
            } elseif {$layer in {nmos ndiff ndc}} {
                set good [expr {$y1 >= 0.48 - 1e-6 && $y2 <= $edge - 0.31 + 1e-6}]
            } else {
                set good 1
            }
            if {!$good} {
                lappend wrong $shape
            }
            if {$layer in {pmos nmos}} {
                dict incr count $layer
            }
        }
        set labels [lmap call [lsearch -all -inline -index 0 $::drawn label] {lindex $call 1}]
        list $count [lrange $wrong 0 4] $labels $snmdl::draw::mirrored
    } -cleanup {
        unstub_magic
    } -result [list [list pmos $pmos nmos $nmos] {} {A B C D VBN Y VDD VSS} 0]
}

test np-9.1 {no stand-in for a Magic command is left defined} -body {
    lmap command $magic {info commands ::$command}
} -result {{} {} {} {} {} {}}

cleanupTests
