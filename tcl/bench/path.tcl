# Path bench: a pn_inv4 chain timed by OpenSTA and by ngspice

namespace eval snmdl::path {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable corners {tt ss}
    variable wires {2e-15 8e-15}

    # input slew from 20% to 80%, as set_input_transition takes it
    variable slew 80e-12
    variable low 0.2
    variable high 0.8

    # time the chain has to settle after each input edge
    variable hold 2e-9
    variable start 100e-12

    # STA and ngspice must agree within this fraction of the ngspice delay
    variable limit 0.10

    # ports in the order of the extracted netlists
    variable cell pn_inv4
    variable bias inj_bias
    variable ports [dict create \
        pn_inv4 {A VBP Y0 Y1 Y2 Y3 VDD VSS} \
        inj_bias {VBP VBN VDD VSS}]
    variable drains {Y0 Y1 Y2 Y3}

    # The chain is x1 to x3, x4 ends it. The path ends on x3 Y0; three
    # inversions make it fall when the input rises.
    variable stages 3
    variable endpoint x3/Y0
    variable output [dict create rise fall fall rise]
}

if {[info commands snmdl::spice::run] eq ""} {
    source [file join $snmdl::path::here spice.tcl]
}
if {[info commands snmdl::liberty::parse] eq ""} {
    source [file join $snmdl::path::here .. char reader.tcl]
}

# Instances of the chain as {name input outputs}, outputs empty for a
# receiver whose drains stay open
proc snmdl::path::circuit {} {
    variable stages
    set instances {}
    set input a
    for {set k 1} {$k <= $stages} {incr k} {
        set outputs [list n$k]
        foreach j {1 2 3} {
            lappend outputs s${k}_$j
        }
        lappend instances [list x$k $input $outputs]
        foreach j {1 2 3} {
            lappend instances [list xr${k}_$j s${k}_$j {}]
        }
        set input n$k
    }
    lappend instances [list x[expr {$stages + 1}] $input {}]
    return $instances
}

# The edge at the input of stage k when the chain input has edge
proc snmdl::path::stage_edge {edge k} {
    variable output
    expr {$k % 2 ? $edge : [dict get $output $edge]}
}

# Nets that a drain drives, each with its own receiver and wire
proc snmdl::path::loaded {} {
    set nets {}
    foreach instance [circuit] {
        lappend nets {*}[lindex $instance 2]
    }
    return $nets
}

proc snmdl::path::verilog {} {
    variable cell
    variable bias
    variable drains
    set lines [list "// pn_inv4 chain of the path bench" "module path_chain (a);" "    input a;"]
    lappend lines "    wire vbp, vbn;"
    foreach net [loaded] {
        lappend lines "    wire $net;"
    }
    lappend lines "" "    $bias bias (.VBP(vbp), .VBN(vbn));"
    foreach instance [circuit] {
        lassign $instance name input outputs
        set pins [list ".A($input)" ".VBP(vbp)"]
        foreach drain $drains net $outputs {
            if {$net ne ""} {
                lappend pins ".$drain\($net\)"
            }
        }
        lappend lines "    $cell $name ([join $pins {, }]);"
    }
    lappend lines "endmodule" ""
    return [join $lines \n]
}

# OpenSTA script for one Liberty and wire. Its figures are printed as
# "path: NAME = VALUE" lines, times in the Liberty's unit.
proc snmdl::path::sta_script {lib wire} {
    variable slew
    variable endpoint
    variable output
    set lines [list "read_liberty [list [file normalize $lib]]" \
        "read_verilog path_chain.v" "link_design path_chain" "report_units"]
    lappend lines [format "set_input_transition %.6g \[get_ports a\]" [expr {$slew / 1e-9}]]
    lappend lines [format "set_load %.6g \[get_nets {%s}\]" [expr {$wire / 1e-12}] [loaded]]
    lappend lines "report_net -digits 6 n3"

    # OpenSTA 3.1 crashes on an arrival property before the first timing
    # update, so the path reports come first.
    dict for {edge out} $output {
        lappend lines "report_checks -unconstrained -${out}_through $endpoint -fields {slew cap} -digits 6"
    }
    dict for {edge out} $output {
        foreach kind {max min} {
            lappend lines "puts \"path: ${edge}_${kind} = \[get_property \[get_pins $endpoint\] arrival_${kind}_$out\]\""
        }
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

# The kit's typical Liberty, which ours must read beside without a warning
proc snmdl::path::kit_lib {} {
    file join [snmdl::spice::pdk] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib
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

# The arrivals at the endpoint in s, by input edge, from what the STA
# script printed. Units must be the Liberty's ns and pF, the one path must
# give the same min and max, and the wire on n3 must be the one asked for.
proc snmdl::path::sta_figures {out wire} {
    variable output
    warnings $out
    foreach {name unit} {time 1ns capacitance 1pF} {
        set found [regexp -all -inline -line "^\\s*$name\\s+(\\S+)\\s*\$" $out]
        if {[llength $found] != 2 || [lindex $found 1] ne $unit} {
            error "sta: $name unit is not $unit alone ([join [lmap {- u} $found {set u}] {, }])"
        }
    }
    set caps [dict create]
    foreach name {Pin Wire Total} {
        set found [regexp -all -inline -line "^\\s*$name capacitance: (\\S+)\\s*\$" $out]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "sta: no single '$name capacitance' line for n3"
        }
        dict set caps $name [expr {[lindex $found 1] * 1e-12}]
    }
    if {abs([dict get $caps Wire] - $wire) > 1e-18} {
        error [format "sta: wire on n3 is %g fF, not %g fF" \
            [expr {[dict get $caps Wire] * 1e15}] [expr {$wire * 1e15}]]
    }
    set names {}
    dict for {edge -} $output {
        lappend names ${edge}_max ${edge}_min
    }
    set figures [prefixed $out $names]
    set arrivals [dict create]
    dict for {edge -} $output {
        set max [dict get $figures ${edge}_max]
        set min [dict get $figures ${edge}_min]
        if {$max != $min} {
            error "sta: input $edge has arrivals $min to $max ns, expected one path"
        }
        if {$max <= 0} {
            error "sta: input $edge arrives at $max ns, not after the input"
        }
        dict set arrivals $edge [expr {$max * 1e-9}]
    }
    return [list $arrivals [dict get $caps Pin]]
}

# Each stage's delay in s by stage and the edge at its own input, from
# the path points of the two report_checks runs. Every stage must show
# once on each input edge and invert, and the stages of a path must add
# up to the arrival that sta_figures read.
proc snmdl::path::sta_stages {out arrivals} {
    variable stages
    set delays [dict create]
    set seen {}
    foreach block [reports $out] {
        lassign [point $block a] edge
        if {$edge in $seen} {
            error "sta: input $edge reported twice"
        }
        lappend seen $edge
        set before $edge
        set sum 0.0
        for {set k 1} {$k <= $stages} {incr k} {
            lassign [point $block x$k/Y0] after delay
            if {$after eq $before} {
                error "sta: x$k/Y0 ${after}s after its input ${before}s on input $edge"
            }
            dict set delays x$k $before [expr {$delay * 1e-9}]
            set sum [expr {$sum + $delay * 1e-9}]
            set before $after
        }
        set arrival [dict get $arrivals $edge]
        if {abs($sum - $arrival) > 5e-15} {
            error [format "sta: stages on input %s add up to %.6f ns, the path arrives at %.6f ns" \
                $edge [expr {$sum * 1e9}] [expr {$arrival * 1e9}]]
        }
    }
    foreach edge [dict keys $arrivals] {
        if {$edge ni $seen} {
            error "sta: no path report for input $edge"
        }
    }
    return $delays
}

# The point lines of each report_checks path, those between the two
# dashed rules under its header. The columns are told by the header, so
# another order of fields fails.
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

# Edge and delay in ns of the one point that names pin
proc snmdl::path::point {lines pin} {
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
    set pattern "^\\s*(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\^|v)\\s+$pin \\(\[^()\]+\\)\$"
    if {![regexp $pattern $line -> cap slew delay time mark]} {
        error "sta: garbled path point for $pin: '[string trim $line]'"
    }
    foreach value [list $cap $slew $delay $time] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sta: garbled path point for $pin: '[string trim $line]'"
        }
    }
    return [list [expr {$mark eq "^" ? "rise" : "fall"}] $delay]
}

# The figures of "path: NAME = VALUE" lines, exactly those named
proc snmdl::path::prefixed {out names} {
    return [snmdl::spice::echoed $out $names path]
}

# Input source, run length and measure window of the deck
proc snmdl::path::timing {} {
    variable slew
    variable low
    variable high
    variable hold
    variable start
    set ramp [expr {$slew / ($high - $low)}]
    set second [expr {$start + $ramp + $hold}]
    set stop [expr {$second + $ramp + $hold}]
    return [dict create ramp $ramp first $start second $second stop $stop]
}

proc snmdl::path::deck {corner extracted wire} {
    variable cell
    variable bias
    variable drains
    variable ports
    variable stages
    variable output
    set vdd [dict get [snmdl::spice::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set times [timing]
    dict with times {}
    set lines [list [format "* path bench: pn_inv4 chain, %s, wire %g fF" $corner [expr {$wire * 1e15}]]]
    lappend lines [string trimright [snmdl::spice::header $corner]]
    foreach name [list $cell $bias] {
        set path [file normalize [file join $extracted $name.spice]]
        check_ports $path $name [dict get $ports $name]
        lappend lines ".include $path"
    }
    lappend lines "" "vdd VDD 0 $vdd" "xbias VBP VBN VDD 0 $bias"
    lappend lines [format "vin a 0 pwl(0 0 %.6g 0 %.6g %g %.6g %g %.6g 0)" $first \
        [expr {$first + $ramp}] $vdd $second $vdd [expr {$second + $ramp}]]
    foreach instance [circuit] {
        lassign $instance name input outputs
        set nodes [list $input VBP]
        foreach drain $drains net $outputs {
            lappend nodes [expr {$net eq "" ? "open_${name}_[string tolower $drain]" : $net}]
        }
        lappend lines "$name [join $nodes] VDD 0 $cell"
    }
    foreach net [loaded] {
        lappend lines [format "cw_%s %s 0 %g" $net $net $wire]
    }
    set end n$stages
    lappend lines "" ".option method=gear reltol=1e-4" ".control" \
        [format "tran 1p %.6g 0 2p" $stop] \
        [format "meas tran d_rise trig v(a) val=%g rise=1 td=%.6g targ v(%s) val=%g fall=1 td=%.6g" \
            $half $first $end $half $first] \
        [format "meas tran d_fall trig v(a) val=%g fall=1 td=%.6g targ v(%s) val=%g rise=1 td=%.6g" \
            $half $second $end $half $second] \
        {echo "path: rise = $&d_rise"} {echo "path: fall = $&d_fall"}

    # each stage from its input node to its Y0, named by its own input edge
    foreach {edge from} [list rise $first fall $second] {
        set input a
        for {set k 1} {$k <= $stages} {incr k} {
            set own [stage_edge $edge $k]
            set name x${k}_$own
            lappend lines [format "meas tran d_%s trig v(%s) val=%g %s=1 td=%.6g targ v(n%d) val=%g %s=1 td=%.6g" \
                $name $input $half $own $from $k $half [dict get $output $own] $from] \
                "echo \"path: $name = \$&d_$name\""
            set input n$k
        }
    }
    lappend lines "quit" ".endc" ".end" ""
    return [join $lines \n]
}

# The delays in s by input edge; a delay that is not positive caught the
# wrong edge
proc snmdl::path::spice_figures {out} {
    set figures [prefixed $out {rise fall}]
    dict for {edge value} $figures {
        if {$value <= 0} {
            error "ngspice: input $edge delay is $value s, not positive"
        }
    }
    return $figures
}

# Each stage's delay in s by stage and the edge at its own input. The
# stages of a path must add up to its delay, or a measure caught another
# crossing.
proc snmdl::path::spice_stages {out delays} {
    variable stages
    set names {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend names x${k}_rise x${k}_fall
    }
    set figures [prefixed $out $names]
    set found [dict create]
    dict for {name value} $figures {
        lassign [split $name _] stage edge
        if {$value <= 0} {
            error "ngspice: $stage delay on input $edge is $value s, not positive"
        }
        dict set found $stage $edge $value
    }
    dict for {edge delay} $delays {
        set sum 0.0
        for {set k 1} {$k <= $stages} {incr k} {
            set sum [expr {$sum + [dict get $found x$k [stage_edge $edge $k]]}]
        }
        if {abs($sum - $delay) > 1e-14} {
            error [format "ngspice: stages on input %s add up to %.2f ps, the path takes %.2f ps" \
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

# Check that a Liberty is for the corner's voltage and temperature
proc snmdl::path::lib_corner {path corner} {
    set library [lindex [snmdl::liberty::read $path] 2]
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
    set lines [list "| corner | W (fF) | input edge | STA (ps) | ngspice (ps) | ratio |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {}
        lappend lines [format "| %s | %g | %s | %.1f | %.1f | %.3f |" $corner [expr {$wire * 1e15}] \
            $edge [expr {$sta * 1e12}] [expr {$spice * 1e12}] [expr {$sta / $spice}]]
    }
    return [join $lines \n]
}

# Stage rows, the edge being the one at the stage's own input
proc snmdl::path::stage_table {rows} {
    set lines [list "| corner | W (fF) | input edge | stage | STA (ps) | ngspice (ps) | ratio |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {}
        lappend lines [format "| %s | %g | %s | %s | %.1f | %.1f | %.3f |" $corner \
            [expr {$wire * 1e15}] $edge $stage [expr {$sta * 1e12}] [expr {$spice * 1e12}] \
            [expr {$sta / $spice}]]
    }
    return [join $lines \n]
}

# Both tools at each corner and wire; returns the rows of the path table,
# the receiver's pin capacitance in F by corner and the rows of the stage
# table
proc snmdl::path::compare {extracted run {corners ""} {wires ""}} {
    variable root
    variable output
    variable stages
    if {$corners eq ""} {
        set corners $snmdl::path::corners
    }
    if {$wires eq ""} {
        set wires $snmdl::path::wires
    }
    set rows {}
    set pins [dict create]
    set stage_rows {}
    foreach corner $corners {
        set lib [file join $root lib snmdl_$corner.lib]
        lib_corner $lib $corner
        foreach wire $wires {
            set folder [file join $run [format "%s_w%gf" $corner [expr {$wire * 1e15}]]]
            file mkdir [file join $folder sta]
            snmdl::spice::write [file join $folder sta path_chain.v] [verilog]
            set report [sta_run [file join $folder sta] [sta_script $lib $wire]]
            lassign [sta_figures $report $wire] arrivals pin
            dict set pins $corner $pin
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
                for {set k 1} {$k <= $stages} {incr k} {
                    lappend stage_rows [dict create corner $corner wire $wire edge $edge stage x$k \
                        sta [dict get $timed x$k $edge] spice [dict get $measured x$k $edge]]
                }
            }
        }
    }
    return [list $rows $pins $stage_rows]
}

# Print the table and the verdict; returns the exit code
proc snmdl::path::report {rows pins} {
    variable limit
    puts [table $rows]
    puts ""
    dict for {corner pin} $pins {
        puts [format "%s: load index of each net is W plus %.3f fF of pin A" $corner [expr {$pin * 1e15}]]
    }
    set worst [worst $rows]
    puts [format "worst: %s, W %g fF, input %s, ratio %.3f" [dict get $worst corner] \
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

# Print the stage table and its worst row. The stages are not held to the
# limit, because Liberty treats the 20% to 80% time of a rising MDL node
# as a straight ramp while the node is fast below 50% and slow above it.
# Single stages miss by more than the path, where the errors partly cancel.
proc snmdl::path::stage_report {rows} {
    variable limit
    puts [stage_table $rows]
    puts ""
    set worst [worst $rows]
    puts [format "worst stage: %s, W %g fF, %s, input %s, ratio %.3f" [dict get $worst corner] \
        [expr {[dict get $worst wire] * 1e15}] [dict get $worst stage] [dict get $worst edge] \
        [expr {[dict get $worst sta] / [dict get $worst spice]}]]
    puts [format "stages: %d of %d off by more than %g%%, not counted in the exit code" \
        [llength [misses $rows]] [llength $rows] [expr {$limit * 100}]]
}

# tclsh tcl/bench/path.tcl EXTRACTED RUN
proc snmdl::path::main {extracted run} {
    variable root
    set began [clock milliseconds]
    lassign [snmdl::spice::tree $root ""] commit changes
    puts "command: tclsh tcl/bench/path.tcl $extracted $run"
    puts "commit: $commit[expr {[llength $changes] ? ", work tree changed in [join $changes {, }]" : ""}]"
    set libs [list [kit_lib]]
    foreach corner $snmdl::path::corners {
        lappend libs [file join $root lib snmdl_$corner.lib]
    }
    read_libs [file join $run libs] $libs
    puts "libs: [join [lmap lib $libs {file tail $lib}] {, }] read together without a warning"
    lassign [compare $extracted $run] rows pins stage_rows
    puts ""
    set code [report $rows $pins]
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
