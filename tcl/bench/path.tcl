# Path bench: a kit flip-flop into an MDL chain, timed by OpenSTA and by ngspice

namespace eval snmdl::path {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable corners {tt ss}
    variable wires {2e-15 8e-15}

    # clock slew from 20% to 80%, as set_clock_transition takes it
    variable slew 80e-12
    variable low 0.2
    variable high 0.8

    # The clock rises at start and then once a period. The first edge
    # loads a 0 into the launching flip-flop, the second launches a rising
    # Q and the third a falling Q. The path has half a period to settle.
    variable period 3e-9
    variable start 100e-12

    # STA and ngspice must agree within this fraction of the ngspice delay
    variable limit 0.10

    # kit flip-flop and the kit's Liberty of each corner
    variable flop sg13g2_dfrbp_1
    variable kit_libs [dict create \
        tt sg13g2_stdcell_typ_1p20V_25C.lib \
        ss sg13g2_stdcell_slow_1p08V_125C.lib]

    # ports in the order of the extracted netlists
    variable ports [dict create \
        pn_inv1 {A VBP Y VDD VSS} \
        pn_inv4 {A VBP Y0 Y1 Y2 Y3 VDD VSS} \
        pn_aoi22 {A B C D VBP Y VDD VSS} \
        inj_bias {VBP VBN VDD VSS} \
        sg13g2_dfrbp_1 {Q Q_N CLK D RESET_B VDD VSS}]
    variable outputs {Q Q_N Y Y0 Y1 Y2 Y3}

    # The stages of the path by instance, each with the pins of its arc.
    # The path ends on x5 Y, where the capturing flip-flop listens.
    variable arcs [dict create \
        ff0 {CLK Q} x1 {A Y0} x2 {A Y0} x3 {A Y} x4 {A Y} x5 {A Y}]
    variable capture ff1/D

    # Inputs held at a level. B of pn_aoi22 high and C and D low let A
    # switch Y. B, C and D are injected inputs, so their sources take the
    # injector current, which no net of a design would ask of a constant.
    variable held [dict create rst_n 1 b_high 1 c_low 0 d_low 0]

    # five inversions after Q
    variable output [dict create rise fall fall rise]
}

if {[info commands snmdl::spice::run] eq ""} {
    source [file join $snmdl::path::here spice.tcl]
}
if {[info commands snmdl::liberty::parse] eq ""} {
    source [file join $snmdl::path::here .. char reader.tcl]
}

# Instances as {name cell pins}, pins a dict of port and net. VDD and VSS
# are left out, and so is every port that stays open.
proc snmdl::path::circuit {} {
    variable flop
    set instances [list [list bias inj_bias {VBP vbp VBN vbn}] \
        [list ff0 $flop {CLK clk D data RESET_B rst_n Q q}]]
    set input q
    foreach k {1 2} {
        set pins [list A $input VBP vbp Y0 n$k]
        foreach j {1 2 3} {
            lappend pins Y$j s${k}_$j
        }
        lappend instances [list x$k pn_inv4 $pins]

        # Each side drain lands on a pn_inv1 whose own drain lands on one
        # more pn_inv1, the state that C_rcv is measured in.
        foreach j {1 2 3} {
            lappend instances [list xr${k}_$j pn_inv1 [list A s${k}_$j VBP vbp Y t${k}_$j]] \
                [list xl${k}_$j pn_inv1 [list A t${k}_$j VBP vbp]]
        }
        set input n$k
    }
    lappend instances [list x3 pn_aoi22 {A n2 B b_high C c_low D d_low VBP vbp Y n3}] \
        [list x4 pn_inv1 {A n3 VBP vbp Y n4}] \
        [list x5 pn_inv1 {A n4 VBP vbp Y n5}]

    # exit net: a receiver with its drain open, and the capturing flip-flop
    lappend instances [list xe pn_inv1 {A n5 VBP vbp}] \
        [list ff1 $flop {CLK clk D n5 RESET_B rst_n}]
    return $instances
}

# The cells of the circuit, each once
proc snmdl::path::cells {} {
    set found {}
    foreach instance [circuit] {
        set cell [lindex $instance 1]
        if {$cell ni $found} {
            lappend found $cell
        }
    }
    return $found
}

# Cell, input pin, output pin, input net and output net of a stage
proc snmdl::path::arc {stage} {
    variable arcs
    if {![dict exists $arcs $stage]} {
        error "no stage $stage, expected one of: [dict keys $arcs]"
    }
    lassign [dict get $arcs $stage] from to
    foreach instance [circuit] {
        lassign $instance name cell pins
        if {$name eq $stage} {
            return [list $cell $from $to [dict get $pins $from] [dict get $pins $to]]
        }
    }
    error "stage $stage is not in the circuit"
}

# The edge at the input of a stage when Q has edge. The flip-flop's
# clock always rises, and the MDL stages invert one after the other.
proc snmdl::path::stage_edge {edge stage} {
    variable arcs
    variable output
    if {$stage eq "ff0"} {
        return rise
    }
    set k [lsearch -exact [dict keys $arcs] $stage]
    expr {$k % 2 ? $edge : [dict get $output $edge]}
}

# The edge at the output of a stage when Q has edge
proc snmdl::path::stage_output {edge stage} {
    variable output
    if {$stage eq "ff0"} {
        return $edge
    }
    dict get $output [stage_edge $edge $stage]
}

# Nets that a stage of the path drives, each with its wire W. The drains
# of the side receivers carry none, as in the fixture.
proc snmdl::path::loaded {} {
    variable arcs
    variable outputs
    set nets {}
    foreach instance [circuit] {
        lassign $instance name cell pins
        if {![dict exists $arcs $name]} {
            continue
        }
        dict for {port net} $pins {
            if {$port in $outputs} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# The top-level inputs: the clock, the flip-flop's data and the held inputs
proc snmdl::path::inputs {} {
    variable held
    concat clk data [dict keys $held]
}

proc snmdl::path::verilog {} {
    set inputs [inputs]
    set lines [list "// kit flip-flop into an MDL chain, for the path bench" \
        "module path_chain ([join $inputs {, }]);" "    input [join $inputs {, }];"]
    set nets {}
    foreach instance [circuit] {
        dict for {port net} [lindex $instance 2] {
            if {$net ni $inputs && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    lappend lines "    wire [join $nets {, }];" ""
    foreach instance [circuit] {
        lassign $instance name cell pins
        set connections [lmap {port net} $pins {format ".%s(%s)" $port $net}]
        lappend lines "    $cell $name ([join $connections {, }]);"
    }
    lappend lines "endmodule" ""
    return [join $lines \n]
}

# OpenSTA script for one corner's two Liberty files and one wire. Its
# figures are printed as "path: NAME = VALUE" lines, times in the
# Liberty's unit.
proc snmdl::path::sta_script {libs wire} {
    variable slew
    variable period
    variable held
    variable output
    variable capture
    set lines {}
    foreach lib $libs {
        lappend lines "read_liberty [list [file normalize $lib]]"
    }
    lappend lines "read_verilog path_chain.v" "link_design path_chain" "report_units"
    lappend lines [format "create_clock -name clk -period %.6g \[get_ports clk\]" [expr {$period / 1e-9}]]
    lappend lines [format "set_clock_transition %.6g \[get_clocks clk\]" [expr {$slew / 1e-9}]]
    dict for {port level} $held {
        lappend lines "set_case_analysis $level \[get_ports $port\]"
    }
    lappend lines [format "set_load %.6g \[get_nets {%s}\]" [expr {$wire / 1e-12}] [loaded]]
    lappend lines "report_net -digits 6 [lindex [arc x5] 4]"

    # OpenSTA 3.1 crashes on an arrival property before the first timing
    # update, so the path reports come first. Two paths are asked for, so
    # that a second one to the endpoint would show.
    dict for {edge -} $output {
        lappend lines "report_checks -path_delay max -${edge}_through ff0/Q -to $capture\
            -group_path_count 2 -endpoint_path_count 2 -fields {slew cap} -digits 6"
    }
    dict for {edge end} $output {
        lappend lines "puts \"path: $edge = \[get_property \[get_pins $capture\] arrival_max_$end\]\""
    }
    lappend lines ""
    return [join $lines \n]
}

# Run OpenSTA on a script in folder; its output is kept in sta.out
proc snmdl::path::sta_run {folder script} {
    file mkdir $folder
    snmdl::spice::write [file join $folder run.tcl] $script
    set code [catch {exec sh -c {cd "$1" && exec sta -no_init -no_splash -exit run.tcl 2>&1} \
        sh $folder} out]
    snmdl::spice::write [file join $folder sta.out] $out
    if {$code} {
        regsub {\nchild process exited abnormally$} $out {} out
        set lines [split [string trim $out] \n]
        set first [lsearch -inline -regexp $lines {^(Error|Warning)}]
        if {$first eq ""} {
            set first [lindex $lines end]
        }
        error "sta failed in $folder: [string trim $first]"
    }
    warnings $out
    return $out
}

# The kit's Liberty of a corner
proc snmdl::path::kit_lib {corner} {
    variable kit_libs
    if {![dict exists $kit_libs $corner]} {
        error "no kit Liberty for corner '$corner', expected one of: [dict keys $kit_libs]"
    }
    file join [snmdl::spice::pdk] libs.ref sg13g2_stdcell lib [dict get $kit_libs $corner]
}

# The kit's Liberty and ours of a corner, in the order OpenSTA reads them
proc snmdl::path::libs {corner} {
    variable root
    list [kit_lib $corner] [file join $root lib snmdl_$corner.lib]
}

# Read Liberty files together in one OpenSTA run; returns how many
# libraries it holds after
proc snmdl::path::read_libs {folder libs} {
    set lines {}
    foreach lib $libs {
        lappend lines "read_liberty [list [file normalize $lib]]"
    }
    lappend lines {puts "path: libraries = [llength [get_libs *]]"} ""
    set out [sta_run $folder [join $lines \n]]
    set count [dict get [prefixed $out libraries] libraries]
    if {$count != [llength $libs]} {
        error "sta holds [format %g $count] libraries after reading [llength $libs]"
    }
    return [llength $libs]
}

# Any warning or error line of OpenSTA fails
proc snmdl::path::warnings {out} {
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(warning|error)\y} $line]} {
            error "sta reported '[string trim $line]'"
        }
    }
}

# A capacitance of report_net in F as {min max}; OpenSTA prints a range
# as MIN-MAX
proc snmdl::path::farads {text} {
    set values [split $text -]
    if {[llength $values] == 1} {
        lappend values $text
    }
    if {[llength $values] != 2} {
        error "sta: capacitance '$text' is not a number or a range"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sta: capacitance '$text' is not a number or a range"
        }
    }
    lassign $values min max
    if {$min > $max} {
        error "sta: capacitance range '$text' runs backwards"
    }
    list [expr {$min * 1e-12}] [expr {$max * 1e-12}]
}

# The max arrivals at the capturing flip-flop in s by Q edge, and the
# load pins of the exit net in F as {min max} by pin. Units must be the
# Liberty's ns and pF. The kit's D pin has a capacitance range, whose top
# OpenSTA takes on a max path, so the min arrivals are not read.
proc snmdl::path::sta_figures {out wire} {
    variable output
    warnings $out
    foreach {name unit} {time 1ns capacitance 1pF} {
        set found [regexp -all -inline -line "^\\s*$name\\s+(\\S+)\\s*\$" $out]
        if {[llength $found] != 2 || [lindex $found 1] ne $unit} {
            error "sta: $name unit is not $unit alone ([join [lmap {- u} $found {set u}] {, }])"
        }
    }
    set loads [exit_net $out $wire]
    set arrivals [dict create]
    dict for {edge arrival} [prefixed $out [dict keys $output]] {
        if {$arrival <= 0} {
            error "sta: Q $edge arrives at $arrival ns, not after the clock"
        }
        dict set arrivals $edge [expr {$arrival * 1e-9}]
    }
    return [list $arrivals $loads]
}

# The load pins of the exit net from its report_net block, which runs
# up to the first path report. Every line of it must be understood.
proc snmdl::path::exit_net {out wire} {
    set net [lindex [arc x5] 4]
    set lines [split $out \n]
    set first [lsearch -all -exact $lines "Net $net"]
    if {[llength $first] != 1} {
        error "sta: [llength $first] reports of net $net, expected one"
    }
    set caps [dict create]
    set counts [dict create]
    set drivers {}
    set loads [dict create]
    foreach line [lrange $lines [expr {$first + 1}] end] {
        if {[string match "Startpoint: *" $line]} {
            break
        } elseif {[regexp {^\s*(Pin|Wire|Total) capacitance: (\S+)$} $line -> name value]} {
            dict set caps $name [farads $value]
        } elseif {[regexp {^\s*Number of (drivers|loads|pins): (\d+)$} $line -> name count]} {
            dict set counts $name $count
        } elseif {[regexp {^\s*(\S+) output \(\S+\)$} $line -> pin]} {
            lappend drivers $pin
        } elseif {[regexp {^\s*(\S+) input \(\S+\) (\S+)$} $line -> pin value]} {
            dict set loads $pin [farads $value]
        } elseif {[string trim $line] ni {"" "Driver pins" "Load pins"}} {
            error "sta: unparsed line in the report of $net: '[string trim $line]'"
        }
    }
    foreach name {Pin Wire Total} {
        if {![dict exists $caps $name]} {
            error "sta: no '$name capacitance' line for $net"
        }
    }
    if {[llength $drivers] != 1} {
        error "sta: $net has [llength $drivers] driver pins listed, expected one"
    }
    if {![dict size $loads] || ![dict exists $counts loads] || [dict get $counts loads] != [dict size $loads]} {
        error "sta: $net lists [dict size $loads] load pins, not as many as it counts"
    }
    foreach value [dict get $caps Wire] {
        if {abs($value - $wire) > 1e-18} {
            error [format "sta: wire on %s is %g fF, not %g fF" $net [expr {$value * 1e15}] \
                [expr {$wire * 1e15}]]
        }
    }
    set sum {0.0 0.0}
    dict for {pin range} $loads {
        set sum [lmap total $sum value $range {expr {$total + $value}}]
    }
    foreach total $sum value [dict get $caps Pin] {
        if {abs($total - $value) > 2e-18} {
            error [format "sta: load pins of %s add up to %g fF, its pin capacitance is %g fF" \
                $net [expr {$total * 1e15}] [expr {$value * 1e15}]]
        }
    }
    return $loads
}

# Each stage's delay in s by stage and Q edge, from the path points of
# the two report_checks runs. The path must leave ff0/CLK on the rising
# clock at 0, every MDL stage must invert, and the stages must add up to
# the arrival that sta_figures read.
proc snmdl::path::sta_stages {out arrivals} {
    variable arcs
    set delays [dict create]
    set seen {}
    foreach block [reports $out] {
        lassign [point $block ff0/CLK 0] clock - time
        if {$clock ne "rise" || $time != 0} {
            error "sta: the path leaves ff0/CLK on a $clock at $time ns, not on the rise at 0"
        }
        lassign [point $block ff0/Q] edge delay
        if {$edge in $seen} {
            error "sta: Q $edge reported twice"
        }
        lappend seen $edge
        dict set delays ff0 $edge [expr {$delay * 1e-9}]
        set sum [expr {$delay * 1e-9}]
        set before $edge
        foreach stage [lrange [dict keys $arcs] 1 end] {
            set pin $stage/[lindex [dict get $arcs $stage] 1]
            lassign [point $block $pin] after delay
            if {$after eq $before} {
                error "sta: $pin ${after}s after its input ${before}s on Q $edge"
            }
            dict set delays $stage $edge [expr {$delay * 1e-9}]
            set sum [expr {$sum + $delay * 1e-9}]
            set before $after
        }
        if {![dict exists $arrivals $edge]} {
            error "sta: a path report for Q $edge, which has no arrival"
        }
        set arrival [dict get $arrivals $edge]
        if {abs($sum - $arrival) > 5e-15} {
            error [format "sta: stages on Q %s add up to %.6f ns, the path arrives at %.6f ns" \
                $edge [expr {$sum * 1e9}] [expr {$arrival * 1e9}]]
        }
    }
    foreach edge [dict keys $arrivals] {
        if {$edge ni $seen} {
            error "sta: no path report for Q $edge"
        }
    }
    return $delays
}

# The point lines of each report_checks path, those between the first
# two dashed rules under its header. The columns are told by the header,
# so another order of fields fails.
proc snmdl::path::reports {out} {
    set blocks {}
    set rules -1
    set header ""
    foreach line [split $out \n] {
        if {[string match "Startpoint: *" $line]} {
            lappend blocks {}
            set rules 0
        } elseif {$rules >= 0 && [regexp {^-+$} $line]} {
            if {$rules == 0 && ![regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $header]} {
                error "sta: path report header is '[string trim $header]', not Cap, Slew, Delay, Time, Description"
            }
            incr rules
        } elseif {$rules == 1} {
            lset blocks end [linsert [lindex $blocks end] end $line]
        } elseif {$rules == 0} {
            set header $line
        }
    }
    return $blocks
}

# Edge, delay and time in ns of the one point that names pin. An output
# pin's point has a Cap column, an input pin's has none.
proc snmdl::path::point {lines pin {cap 1}} {
    set found {}
    foreach line $lines {
        if {[lindex [regexp -all -inline {\S+} $line] end-1] eq $pin} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "sta: a path report has [llength $found] points for $pin, expected one"
    }
    set line [lindex $found 0]
    set columns [expr {$cap ? 4 : 3}]
    set pattern "^\\s*[string repeat {(\S+)\s+} $columns](\\^|v)\\s+$pin \\(\[^()\]+\\)\$"
    set values [lrange [regexp -inline $pattern $line] 1 end]
    if {[llength $values] != $columns + 1} {
        error "sta: garbled path point for $pin: '[string trim $line]'"
    }
    set mark [lindex $values end]
    foreach value [lrange $values 0 end-1] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sta: garbled path point for $pin: '[string trim $line]'"
        }
    }
    return [list [expr {$mark eq "^" ? "rise" : "fall"}] {*}[lrange $values end-2 end-1]]
}

# The figures of "path: NAME = VALUE" lines, exactly those named
proc snmdl::path::prefixed {out names} {
    return [snmdl::spice::echoed $out $names path]
}

# Sources and measure windows of the deck: the clock's ramp, the clock
# edges that launch a rising and a falling Q, the flip-flop's data edges
# a quarter period before them, and the end of the run
proc snmdl::path::timing {} {
    variable slew
    variable low
    variable high
    variable period
    variable start
    set ramp [expr {$slew / ($high - $low)}]
    dict create ramp $ramp rise [expr {$start + $period}] fall [expr {$start + 2 * $period}] \
        data_rise [expr {$start + 0.75 * $period}] data_fall [expr {$start + 1.75 * $period}] \
        settle [expr {$period / 2.0}] stop [expr {$start + 2.5 * $period}]
}

proc snmdl::path::deck {corner extracted wire} {
    variable ports
    variable period
    variable start
    variable held
    variable arcs
    variable capture
    set vdd [dict get [snmdl::spice::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set times [timing]
    set ramp [dict get $times ramp]
    set lines [list [format "* path bench: %s into an MDL chain, %s, wire %g fF" \
        $snmdl::path::flop $corner [expr {$wire * 1e15}]]]
    lappend lines [string trimright [snmdl::spice::header $corner]]
    foreach cell [cells] {
        set path [file normalize [file join $extracted $cell.spice]]
        check_ports $path $cell [dict get $ports $cell]
        lappend lines ".include $path"
    }

    # sources
    lappend lines "" "vdd VDD 0 $vdd"
    lappend lines [format "vclk clk 0 pulse(0 %g %.6g %.6g %.6g %.6g %.6g)" $vdd $start $ramp $ramp \
        [expr {$period / 2.0 - $ramp}] $period]
    set up [dict get $times data_rise]
    set down [dict get $times data_fall]
    lappend lines [format "vdata data 0 pwl(0 0 %.6g 0 %.6g %g %.6g %g %.6g 0)" \
        $up [expr {$up + $ramp}] $vdd $down $vdd [expr {$down + $ramp}]]
    dict for {port level} $held {
        lappend lines "v$port $port 0 [expr {$level ? $vdd : 0}]"
    }

    # instances and wires
    foreach instance [circuit] {
        lassign $instance name cell pins
        set nodes {}
        foreach port [dict get $ports $cell] {
            if {$port eq "VDD"} {
                lappend nodes VDD
            } elseif {$port eq "VSS"} {
                lappend nodes 0
            } elseif {[dict exists $pins $port]} {
                lappend nodes [dict get $pins $port]
            } else {
                lappend nodes open_${name}_[string tolower $port]
            }
        }
        set label [expr {[string match x* $name] ? $name : "x$name"}]
        lappend lines "$label [join $nodes] $cell"
    }
    foreach net [loaded] {
        lappend lines [format "cw_%s %s 0 %g" $net $net $wire]
    }

    # the path from the clock's 50% crossing to the exit net, named by Q edge
    set end [lindex [arc x5] 4]
    lappend lines "" ".option method=gear reltol=1e-4" ".control" \
        [format "tran 1p %.6g 0 2p" [dict get $times stop]]
    foreach edge {rise fall} {
        set from [dict get $times $edge]
        lappend lines [format "meas tran d_%s trig v(clk) val=%g rise=1 td=%.6g targ v(%s) val=%g %s=1 td=%.6g" \
            $edge $half $from $end $half [stage_output $edge x5] $from] \
            "echo \"path: $edge = \$&d_$edge\""
    }

    # each stage from its input node to its output node
    foreach edge {rise fall} {
        set from [dict get $times $edge]
        dict for {stage -} $arcs {
            lassign [arc $stage] - - - input target
            set name ${stage}_$edge
            lappend lines [format "meas tran d_%s trig v(%s) val=%g %s=1 td=%.6g targ v(%s) val=%g %s=1 td=%.6g" \
                $name $input $half [stage_edge $edge $stage] $from $target $half \
                [stage_output $edge $stage] $from] \
                "echo \"path: $name = \$&d_$name\""
        }
    }
    lappend lines "quit" ".endc" ".end" ""
    return [join $lines \n]
}

# The delays in s by Q edge. A delay that is not positive caught the
# wrong edge, and one longer than the time to settle caught a later one.
proc snmdl::path::spice_figures {out} {
    set settle [dict get [timing] settle]
    set figures [prefixed $out {rise fall}]
    dict for {edge value} $figures {
        if {$value <= 0} {
            error "ngspice: Q $edge delay is $value s, not positive"
        }
        if {$value >= $settle} {
            error [format "ngspice: Q %s delay is %.2f ps, longer than the %.2f ps the path has to settle" \
                $edge [expr {$value * 1e12}] [expr {$settle * 1e12}]]
        }
    }
    return $figures
}

# Each stage's delay in s by stage and Q edge. The stages of a path must
# add up to its delay, or a measure caught another crossing.
proc snmdl::path::spice_stages {out delays} {
    variable arcs
    set names {}
    dict for {edge -} $delays {
        foreach stage [dict keys $arcs] {
            lappend names ${stage}_$edge
        }
    }
    set figures [prefixed $out $names]
    set found [dict create]
    dict for {name value} $figures {
        lassign [split $name _] stage edge
        if {$value <= 0} {
            error "ngspice: $stage delay on Q $edge is $value s, not positive"
        }
        dict set found $stage $edge $value
    }
    dict for {edge delay} $delays {
        set sum 0.0
        foreach stage [dict keys $arcs] {
            set sum [expr {$sum + [dict get $found $stage $edge]}]
        }
        if {abs($sum - $delay) > 1e-14} {
            error [format "ngspice: stages on Q %s add up to %.2f ps, the path takes %.2f ps" \
                $edge [expr {$sum * 1e12}] [expr {$delay * 1e12}]]
        }
    }
    return $found
}

proc snmdl::path::check_ports {path cell expected} {
    set found [snmdl::spice::ports $path $cell]
    if {$found ne $expected} {
        error "$path: $cell has ports '$found', expected '$expected'"
    }
}

# Check that a Liberty is for the corner's voltage and temperature. Only
# the library's attributes up to its first cell are read, because the
# reader takes about half a minute over the whole kit Liberty.
proc snmdl::path::lib_corner {path corner} {
    if {![file readable $path]} {
        error "no Liberty $path"
    }
    set text [snmdl::spice::slurp $path]
    if {[regexp -indices {\n\s*cell\s*\(} $text found]} {
        set text "[string range $text 0 [lindex $found 0]]\n\}\n"
    }
    set library [lindex [snmdl::liberty::parse $text] 2]
    set c [snmdl::spice::corner $corner]
    foreach {name key} {nom_voltage vdd nom_temperature temp} {
        set value [snmdl::liberty::attribute $library $name]
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: '$value'"
        }
        if {abs($value - [dict get $c $key]) > 1e-9} {
            error "$path: $name is $value, corner $corner has [dict get $c $key]"
        }
    }
}

# 1 when the STA time lies within the limit of the ngspice time
proc snmdl::path::within {sta spice} {
    variable limit
    expr {abs($sta - $spice) <= $limit * $spice}
}

# The row whose ratio lies furthest from 1
proc snmdl::path::worst {rows} {
    if {![llength $rows]} {
        error "no rows to compare"
    }
    set worst {}
    set furthest -1.0
    foreach row $rows {
        set off [expr {abs([dict get $row sta] / [dict get $row spice] - 1.0)}]
        if {$off > $furthest} {
            set furthest $off
            set worst $row
        }
    }
    return $worst
}

# The rows off by more than the limit
proc snmdl::path::misses {rows} {
    set found {}
    foreach row $rows {
        if {![within [dict get $row sta] [dict get $row spice]]} {
            lappend found $row
        }
    }
    return $found
}

proc snmdl::path::table {rows} {
    set lines [list "| corner | W (fF) | Q edge | STA (ps) | ngspice (ps) | ratio |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {}
        lappend lines [format "| %s | %g | %s | %.1f | %.1f | %.3f |" $corner [expr {$wire * 1e15}] \
            $edge [expr {$sta * 1e12}] [expr {$spice * 1e12}] [expr {$sta / $spice}]]
    }
    return [join $lines \n]
}

# A stage row of one corner, wire and Q edge, with its cell and the pins
# and edges of its arc
proc snmdl::path::stage_row {corner wire edge stage sta spice} {
    lassign [arc $stage] cell from to
    dict create corner $corner wire $wire edge $edge stage $stage cell $cell \
        input "$from [stage_edge $edge $stage]" output "$to [stage_output $edge $stage]" \
        sta $sta spice $spice
}

proc snmdl::path::stage_table {rows} {
    set lines [list "| corner | W (fF) | stage | cell | input | output | STA (ps) | ngspice (ps) | ratio |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {}
        lappend lines [format "| %s | %g | %s | %s | %s | %s | %.1f | %.1f | %.3f |" $corner \
            [expr {$wire * 1e15}] $stage $cell $input $output [expr {$sta * 1e12}] \
            [expr {$spice * 1e12}] [expr {$sta / $spice}]]
    }
    return [join $lines \n]
}

# One line that names a stage row
proc snmdl::path::stage_line {row} {
    dict with row {}
    format "%s, W %g fF, %s (%s), %s to %s, ratio %.3f" $corner [expr {$wire * 1e15}] $stage $cell \
        $input $output [expr {$sta / $spice}]
}

# Both tools at each corner and wire; returns the rows of the path table,
# the exit net's load pins by corner and the rows of the stage table
proc snmdl::path::compare {extracted run {corners ""} {wires ""}} {
    variable output
    variable arcs
    if {$corners eq ""} {
        set corners $snmdl::path::corners
    }
    if {$wires eq ""} {
        set wires $snmdl::path::wires
    }
    set rows {}
    set exits [dict create]
    set stage_rows {}
    foreach corner $corners {
        set libs [libs $corner]
        foreach lib $libs {
            lib_corner $lib $corner
        }
        foreach wire $wires {
            set folder [file join $run [format "%s_w%gf" $corner [expr {$wire * 1e15}]]]
            file mkdir [file join $folder sta]
            snmdl::spice::write [file join $folder sta path_chain.v] [verilog]
            set report [sta_run [file join $folder sta] [sta_script $libs $wire]]
            lassign [sta_figures $report $wire] arrivals loads
            dict set exits $corner $loads
            set out [snmdl::spice::run [file join $folder ngspice] [deck $corner $extracted $wire]]
            set delays [spice_figures $out]
            dict for {edge -} $output {
                lappend rows [dict create corner $corner wire $wire edge $edge \
                    sta [dict get $arrivals $edge] spice [dict get $delays $edge]]
            }

            # stages
            set timed [sta_stages $report $arrivals]
            set measured [spice_stages $out $delays]
            dict for {edge -} $output {
                foreach stage [dict keys $arcs] {
                    lappend stage_rows [stage_row $corner $wire $edge $stage \
                        [dict get $timed $stage $edge] [dict get $measured $stage $edge]]
                }
            }
        }
    }
    return [list $rows $exits $stage_rows]
}

# Print the table and the verdict; returns the exit code
proc snmdl::path::report {rows exits} {
    variable limit
    puts [table $rows]
    puts ""
    set net [lindex [arc x5] 4]
    dict for {corner loads} $exits {
        set pins [lmap {pin range} $loads {
            lassign $range least most
            if {$least == $most} {
                format "%s %.3f fF" $pin [expr {$most * 1e15}]
            } else {
                format "%s %.3f to %.3f fF" $pin [expr {$least * 1e15}] [expr {$most * 1e15}]
            }
        }]
        puts "$corner: exit net $net holds W plus [join $pins { and }]"
    }
    set worst [worst $rows]
    puts [format "worst: %s, W %g fF, Q %s, ratio %.3f" [dict get $worst corner] \
        [expr {[dict get $worst wire] * 1e15}] [dict get $worst edge] \
        [expr {[dict get $worst sta] / [dict get $worst spice]}]]
    set percent [format %g [expr {$limit * 100}]]
    set missed [misses $rows]
    if {[llength $missed]} {
        puts "path: [llength $missed] of [llength $rows] off by more than $percent%"
        return 1
    }
    puts "path: all [llength $rows] within $percent%"
    return 0
}

# Print the stage table, its worst row and every stage that misses. The
# stages do not count in the exit code, because the limit is set for a
# whole path; tests/path.test holds each stage to it as well, and their
# misses are listed there with their causes.
proc snmdl::path::stage_report {rows} {
    variable limit
    puts [stage_table $rows]
    puts ""
    puts "worst stage: [stage_line [worst $rows]]"
    set missed [misses $rows]
    puts [format "stages: %d of %d off by more than %g%%, not counted in the exit code" \
        [llength $missed] [llength $rows] [expr {$limit * 100}]]
    foreach row $missed {
        puts "stage miss: [stage_line $row]"
    }
}

# tclsh tcl/bench/path.tcl EXTRACTED RUN
proc snmdl::path::main {extracted run} {
    variable root
    set began [clock milliseconds]
    lassign [snmdl::spice::tree $root ""] commit changes
    puts "command: tclsh tcl/bench/path.tcl $extracted $run"
    puts "commit: $commit[expr {[llength $changes] ? ", work tree changed in [join $changes {, }]" : ""}]"
    foreach corner $snmdl::path::corners {
        set libs [libs $corner]
        read_libs [file join $run libs_$corner] $libs
        puts "libs: [join [lmap lib $libs {file tail $lib}] {, }] read together without a warning"
    }
    lassign [compare $extracted $run] rows exits stage_rows
    puts ""
    set code [report $rows $exits]
    puts ""
    stage_report $stage_rows
    puts [format "took %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/bench/path.tcl EXTRACTED_DIR RUN_DIR"
        exit 2
    }
    if {[catch {snmdl::path::main {*}$argv} code]} {
        puts stderr "path: $code"
        exit 1
    }
    exit $code
}
