# Chain bench: MDL stages against the kit cell they replace, on extracted netlists

namespace eval snmdl::chain {
    variable here [file dirname [file normalize [info script]]]

    # Six loaded stages and an end stage. Stages 1 to 3 shape the edge,
    # stage 4 is measured and stage 5 completes its pair.
    variable stages 6
    variable middle 4
    variable wire 0.5e-15
    variable edge 20e-12
    variable hold 1.5e-9
    variable step 2e-12

    # A run reaches full swing when both nodes of the middle stage come
    # within this fraction of VDD of each rail.
    variable rail 0.1

    # toggle rates, the first one also for the power-delay product
    variable rates {1e9 5e9}

    # The hand figure for the rise must land within this factor.
    variable factor 2.0

    # The loads of one stage. "all" gives every drain but the first its own
    # side-load stage; a number puts that many side-load inputs on the one
    # output net.
    variable loads [dict create \
        pn_fo1  {kind mdl side 0 text "fan-out 1 (Y0 to the next stage, Y1 to Y3 open)"} \
        pn_all  {kind mdl side all text "every drain loaded (Y0 to the next stage, Y1 to Y3 to side loads)"} \
        kit_fo1 {kind kit side 0 text "fan-out 1"} \
        kit_fo4 {kind kit side 3 text "fan-out 4 (next stage and 3 side loads)"}]

    variable names [dict create \
        static {static_high_a static_low_a out_low_v out_high_v bias_a} \
        delay  {rise_s fall_s pair_fall_s pair_rise_s out_at_input_v} \
        rate   {supply_a in_min_v in_max_v out_min_v out_max_v} \
        hand   {injector_mean_a node_charge_c}]
}

if {[info commands snmdl::spice::run] eq ""} {
    source [file join $snmdl::chain::here spice.tcl]
}

# Capacitance in F of the capacitors in cell that touch port
proc snmdl::chain::wirecap {path cell port} {
    set sum 0.0
    foreach line [lrange [snmdl::spice::subckt $path $cell] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        lassign $words name a b value
        if {[llength $words] != 4 || ![string is double -strict $value] || $value < 0} {
            error "$path: capacitor line not understood: $line"
        }
        if {$port in [list $a $b] && $a ne $b} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# The devices of cell by model and size, as "COUNT MODEL w=W l=L" items
proc snmdl::chain::devices {path cell} {
    set counts [dict create]
    foreach line [lrange [snmdl::spice::subckt $path $cell] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase {[xm]*} [lindex $words 0]]} {
            continue
        }
        set model ""
        set size {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([wl])=(\S+)$} $word -> key value]} {
                lappend size $key=$value
            } elseif {![string match *=* $word]} {
                set model $word
            }
        }
        dict incr counts [string trim "$model [lsort -decreasing $size]"]
    }
    set items {}
    dict for {device count} $counts {
        lappend items "$count $device"
    }
    return [lsort -dictionary -index 1 $items]
}

# Drain ports Y0, Y1 ... of an MDL cell, by number
proc snmdl::chain::drains {ports} {
    set drains {}
    foreach port $ports {
        if {[regexp {^Y(\d+)$} $port -> n]} {
            lappend drains [list $n $port]
        }
    }
    set list {}
    foreach pair [lsort -integer -index 0 $drains] {
        lappend list [lindex $pair 1]
    }
    return $list
}

# One instance line, with the nets given by port name. Ports not in nets
# stay open on a node of their own.
proc snmdl::chain::instance {name cell ports nets} {
    dict for {port net} $nets {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }
    set line x$name
    foreach port $ports {
        if {[dict exists $nets $port]} {
            append line " " [dict get $nets $port]
        } else {
            append line " " open_${name}_[string tolower $port]
        }
    }
    append line " " $cell
    return $line
}

# Include lines and port lists of the cells of a setup (cell, bias,
# folder, load). Returns {kind lines ports biasports}.
proc snmdl::chain::cells {setup} {
    variable loads
    set load [dict get $setup load]
    if {![dict exists $loads $load]} {
        error "unknown load '$load', expected one of: [dict keys $loads]"
    }
    set kind [dict get $loads $load kind]
    set cell [dict get $setup cell]
    set folder [dict get $setup folder]
    set path [file normalize [file join $folder $cell.spice]]
    set ports [snmdl::spice::ports $path $cell]
    foreach port [expr {$kind eq "mdl" ? {A VBP VDD VSS} : {A Y VDD VSS}}] {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }
    set lines [list ".include $path"]
    set biasports {}
    if {$kind eq "mdl"} {
        if {![llength [drains $ports]]} {
            error "$cell has no drain Y0 ..."
        }
        set bias [dict get $setup bias]
        set path [file normalize [file join $folder $bias.spice]]
        set biasports [snmdl::spice::ports $path $bias]
        lappend lines ".include $path"
    }
    return [list $kind $lines $ports $biasports]
}

# The chain of one load: the instances and wires from the input net n0
# to the end stage, the middle stage on VDDM and the bias on VDDB
proc snmdl::chain::circuit {setup} {
    variable stages
    variable middle
    variable wire
    variable loads
    lassign [cells $setup] kind lines ports biasports
    set cell [dict get $setup cell]
    set side [dict get $loads [dict get $setup load] side]
    if {$kind eq "mdl"} {
        lappend lines [instance bias [dict get $setup bias] $biasports {VBP VBP VDD VDDB VSS 0}]
        set outs [drains $ports]
        set common {VBP VBP VSS 0}
    } else {
        set outs Y
        set common {VSS 0}
    }

    set wires {}
    for {set k 1} {$k <= $stages + 1} {incr k} {
        set nets [dict merge $common [list A n[expr {$k - 1}] \
            VDD [expr {$k == $middle ? "VDDM" : "VDD"}]]]
        set sides {}
        if {$k <= $stages} {
            dict set nets [lindex $outs 0] n$k
            lappend wires n$k
            if {$side eq "all"} {
                foreach out [lrange $outs 1 end] {
                    set net s${k}_[string tolower $out]
                    dict set nets $out $net
                    lappend sides $net
                    lappend wires $net
                }
            } else {
                for {set j 1} {$j <= $side} {incr j} {
                    lappend sides n$k
                }
            }
        }
        lappend lines [instance $k $cell $ports $nets]
        set j 0
        foreach net $sides {
            incr j
            lappend lines [instance ${k}_$j $cell $ports [dict merge $common [list A $net VDD VDD]]]
        }
    }
    foreach net $wires {
        lappend lines "cw_$net $net 0 $wire"
    }
    return [join $lines \n]
}

proc snmdl::chain::vdd {corner} {
    dict get [snmdl::spice::corner $corner] vdd
}

# Settling time and averaging window of a rate run, in whole periods
proc snmdl::chain::window {rate} {
    set periods [expr {int(ceil(2e-9 * $rate - 1e-6))}]
    set period [expr {1.0 / $rate}]
    return [list [expr {$periods * $period}] [expr {2 * $periods * $period}]]
}

# A deck of one kind for one load at one corner. The rate deck takes the
# toggle rate in Hz, the hand deck the low level and the ramp time.
proc snmdl::chain::deck {kind setup corner args} {
    variable middle
    variable edge
    variable hold
    variable step
    variable names
    if {![dict exists $names $kind]} {
        error "unknown deck kind '$kind', expected one of: [dict keys $names]"
    }
    set vdd [vdd $corner]
    set half [expr {$vdd / 2.0}]
    set in n[expr {$middle - 1}]
    set out n$middle
    set next n[expr {$middle + 1}]
    set what $kind
    if {$kind eq "rate"} {
        lassign $args rate
        if {[llength $args] != 1 || ![string is double -strict $rate] || $rate <= 0} {
            error "a rate deck takes one rate in Hz, not '$args'"
        }
        set what "[ghz $rate] GHz"
    }
    set lines [list "* chain bench: [dict get $setup cell], [dict get $setup load], $what, $corner" \
        "* Written by snmdl::chain::deck (tcl/bench/chain.tcl)" ""]
    lappend lines [string trimright [snmdl::spice::header $corner]] ""
    lappend lines "vdd VDD 0 $vdd" "vddm VDDM 0 $vdd" "vddb VDDB 0 $vdd"
    switch -- $kind {
        static {
            lappend lines "vin n0 0 0"
        }
        delay {
            lappend lines "vin n0 0 pulse(0 $vdd 100p $edge $edge $hold [expr {4 * $hold}])"
        }
        rate {
            set period [expr {1.0 / $rate}]
            lappend lines "vin n0 0 pulse(0 $vdd 0 $edge $edge [expr {$period / 2 - $edge}] $period)"
        }
    }
    if {$kind eq "hand"} {
        lappend lines [hand_circuit $setup $corner {*}$args]
    } else {
        lappend lines [circuit $setup]
    }
    lappend lines "" ".control"
    switch -- $kind {
        static {
            # each op is a plot of its own, so print before the next
            lappend lines "op" \
                "let i_high = -i(vddm)" "let v_low = v($out)" "let i_bias = -i(vddb)" \
                {echo "static_high_a = $&i_high"} {echo "out_low_v = $&v_low"} \
                {echo "bias_a = $&i_bias"} \
                "alter vin dc = $vdd" "op" \
                "let i_low = -i(vddm)" "let v_high = v($out)" \
                {echo "static_low_a = $&i_low"} {echo "out_high_v = $&v_high"}
        }
        delay {
            set stop [expr {100e-12 + 2 * $hold + $edge}]
            lappend lines "tran $step $stop" \
                "meas tran rise trig v($in) val=$half fall=1 targ v($out) val=$half rise=1" \
                "meas tran fall trig v($in) val=$half rise=1 targ v($out) val=$half fall=1" \
                "meas tran pair_fall trig v($in) val=$half fall=1 targ v($next) val=$half fall=1" \
                "meas tran pair_rise trig v($in) val=$half rise=1 targ v($next) val=$half rise=1" \
                "meas tran at_input find v($out) when v($in)=$half fall=1" \
                {echo "rise_s = $&rise"} {echo "fall_s = $&fall"} \
                {echo "pair_fall_s = $&pair_fall"} {echo "pair_rise_s = $&pair_rise"} \
                {echo "out_at_input_v = $&at_input"}
        }
        rate {
            lassign [window $rate] from to
            lappend lines "tran $step $to" \
                "meas tran i_avg avg i(vddm) from=$from to=$to" \
                "meas tran in_min min v($in) from=$from to=$to" \
                "meas tran in_max max v($in) from=$from to=$to" \
                "meas tran out_min min v($out) from=$from to=$to" \
                "meas tran out_max max v($out) from=$from to=$to" \
                "let i_supply = -i_avg" \
                {echo "supply_a = $&i_supply"} \
                {echo "in_min_v = $&in_min"} {echo "in_max_v = $&in_max"} \
                {echo "out_min_v = $&out_min"} {echo "out_max_v = $&out_max"}
        }
        hand {
            lassign $args low ramp
            set stop [expr {100e-12 + $ramp}]
            lappend lines "dc vi $low $half [expr {($half - $low) / 20.0}]" \
                "let i_injector = -i(vddi)" "let i_mean = mean(i_injector)" \
                {echo "injector_mean_a = $&i_mean"} \
                "tran [expr {$step / 2}] [expr {$stop + 100e-12}]" \
                "meas tran q_source integ i(vq) from=100p to=$stop" \
                "let q_node = -q_source" \
                {echo "node_charge_c = $&q_node"}
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# The node between a driver drain and the next input, rebuilt for a hand
# figure: the driver's input held low, the receiver's injector off (its
# VBP on VDD) and its drains on side loads, the node ramped by vq from the
# low level to 50%. A second stage alone, its input swept by vi, gives
# the injector current over the same swing.
proc snmdl::chain::hand_circuit {setup corner low ramp} {
    variable wire
    lassign [cells $setup] kind lines ports biasports
    if {$kind ne "mdl"} {
        error "the hand figure is for MDL loads only"
    }
    foreach value [list $low $ramp] {
        if {![string is double -strict $value]} {
            error "hand deck: '$value' is not a number"
        }
    }
    if {$ramp <= 0} {
        error "hand deck: the ramp must be longer than zero"
    }
    set cell [dict get $setup cell]
    set vdd [vdd $corner]
    set outs [drains $ports]
    set common {VBP VBP VSS 0 VDD VDD}
    lappend lines [instance bias [dict get $setup bias] $biasports {VBP VBP VDD VDDB VSS 0}]
    lappend lines "vlow a_low 0 0"
    lappend lines [instance driver $cell $ports [dict merge $common [list A a_low [lindex $outs 0] q]]]
    lappend lines "cw_q q 0 $wire"
    set nets [list A q VBP VDD VSS 0 VDD VDD]
    set j 0
    foreach out $outs {
        incr j
        dict set nets $out r$j
        lappend lines [instance load$j $cell $ports [dict merge $common [list A r$j]]]
        lappend lines "cw_r$j r$j 0 $wire"
    }
    lappend lines [instance receiver $cell $ports $nets]
    lappend lines "vq q 0 pwl(0 $low 100p $low [expr {100e-12 + $ramp}] [expr {$vdd / 2.0}] 1 [expr {$vdd / 2.0}])"
    lappend lines "vddi VDDI 0 $vdd" "vi i_a 0 $low"
    lappend lines [instance injector $cell $ports [dict merge $common [list A i_a VDD VDDI]]]
    return [join $lines \n]
}

# The figures of one deck kind from ngspice's output. A delay must be
# positive, because a measure that caught the wrong edge comes out
# negative or zero.
proc snmdl::chain::figures {kind out} {
    variable names
    if {![dict exists $names $kind]} {
        error "unknown deck kind '$kind'"
    }
    set figures [snmdl::spice::figures $out [dict get $names $kind]]
    if {$kind eq "delay"} {
        foreach name {rise_s fall_s pair_fall_s pair_rise_s} {
            if {[dict get $figures $name] <= 0} {
                error "delay $name is [dict get $figures $name], not positive"
            }
        }
    }
    if {$kind eq "hand"} {
        foreach name {injector_mean_a node_charge_c} {
            if {[dict get $figures $name] <= 0} {
                error "$name is [dict get $figures $name], not positive"
            }
        }
    }
    return $figures
}

# Write, run and read one deck in folder
proc snmdl::chain::simulate {kind setup corner folder args} {
    set deck [deck $kind $setup $corner {*}$args]
    figures $kind [snmdl::spice::run $folder $deck]
}

# 1 when the highest low and the lowest high both come within the rail
# band, else 0
proc snmdl::chain::full_swing {vdd lows highs} {
    variable rail
    if {![llength $lows] || ![llength $highs]} {
        error "full swing needs at least one low and one high"
    }
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    expr {$low <= $rail * $vdd && $high >= (1 - $rail) * $vdd}
}

proc snmdl::chain::ghz {rate} {
    format %g [expr {$rate / 1e9}]
}

# Every figure of one load at one corner, runs in folder
proc snmdl::chain::stage {setup corner folder} {
    variable rates
    set vdd [vdd $corner]
    set static [simulate static $setup $corner [file join $folder static]]
    set delay [simulate delay $setup $corner [file join $folder delay]]

    set result [dict merge [picoseconds $delay] [dict create \
        out_at_input_v [dict get $delay out_at_input_v] \
        static_low_a [dict get $static static_low_a] \
        static_high_a [dict get $static static_high_a] \
        static_mean_a [expr {([dict get $static static_low_a] + [dict get $static static_high_a]) / 2}] \
        low_v [dict get $static out_low_v] \
        bias_a [dict get $static bias_a]]]

    foreach rate $rates {
        set g [ghz $rate]
        set run [simulate rate $setup $corner [file join $folder rate_${g}ghz] $rate]
        dict set result power_${g}ghz_uw [expr {[dict get $run supply_a] * $vdd * 1e6}]
        set lows [list [dict get $run in_min_v] [dict get $run out_min_v]]
        set highs [list [dict get $run in_max_v] [dict get $run out_max_v]]
        dict set result swing_${g}ghz [full_swing $vdd $lows $highs]
        foreach name {in_min in_max out_min out_max} {
            dict set result ${name}_${g}ghz_v [dict get $run ${name}_v]
        }
    }
    set g [ghz [lindex $rates 0]]
    dict set result pdp_fj [expr {[dict get $result power_${g}ghz_uw] * [dict get $result mean_ps] / 1000}]
    return $result
}

# Stage delay of one pn_inv4 variant with every drain loaded, for the
# sizing sweep. run is the run folder, folder holds CELL.spice and
# BIAS.spice. Returns rise_ps, fall_ps and mean_ps.
proc snmdl::chain::variant_delay {run corner folder args} {
    set setup [dict create cell pn_inv4 bias inj_bias load pn_all]
    if {[llength $args] % 2} {
        error "snmdl::chain::variant_delay: options come in pairs"
    }
    foreach {option value} $args {
        switch -- $option {
            -cell {dict set setup cell $value}
            -bias {dict set setup bias $value}
            -load {dict set setup load $value}
            default {error "snmdl::chain::variant_delay: unknown option '$option'"}
        }
    }
    dict set setup folder $folder
    picoseconds [simulate delay $setup $corner $run]
}

# Rise, fall and mean (half the pair delay, both edges) in ps
proc snmdl::chain::picoseconds {delay} {
    dict create \
        rise_ps [expr {[dict get $delay rise_s] * 1e12}] \
        fall_ps [expr {[dict get $delay fall_s] * 1e12}] \
        mean_ps [expr {([dict get $delay pair_rise_s] + [dict get $delay pair_fall_s]) / 4 * 1e12}]
}

# Hand figure for the rise of an MDL stage: the node's charge from its low
# level to 50% over the injector's mean current on that swing. stage holds
# the chain's figures for the same load and corner.
proc snmdl::chain::hand {setup corner folder stage} {
    variable wire
    set vdd [vdd $corner]
    set low [dict get $stage low_v]
    if {$low >= $vdd / 2.0} {
        error "hand figure: the low level $low V is not below 50% of VDD"
    }
    set rise [expr {[dict get $stage rise_ps] * 1e-12}]
    set run [simulate hand $setup $corner $folder $low $rise]
    set charge [dict get $run node_charge_c]
    set current [dict get $run injector_mean_a]
    set capacitance [expr {$charge / ($vdd / 2.0 - $low)}]

    set cell [dict get $setup cell]
    set path [file join [dict get $setup folder] $cell.spice]
    set ports [snmdl::spice::ports $path $cell]
    set extracted [expr {[wirecap $path $cell A] + [wirecap $path $cell [lindex [drains $ports] 0]]}]

    set hand_ps [expr {$charge / $current * 1e12}]
    set start [dict get $stage out_at_input_v]
    set late_ps [expr {$capacitance * ($vdd / 2.0 - $start) / $current * 1e12}]
    set ratio [expr {$hand_ps / [dict get $stage rise_ps]}]
    dict create \
        capacitance_ff [expr {$capacitance * 1e15}] \
        extracted_ff [expr {$extracted * 1e15}] \
        wire_ff [expr {$wire * 1e15}] \
        devices_ff [expr {($capacitance - $extracted - $wire) * 1e15}] \
        low_v $low \
        start_v $start \
        half_v [expr {$vdd / 2.0}] \
        current_ua [expr {$current * 1e6}] \
        hand_ps $hand_ps \
        late_ps $late_ps \
        rise_ps [dict get $stage rise_ps] \
        ratio $ratio \
        agrees [agrees $ratio]
}

# 1 when a ratio of hand figure to measurement lies within the factor
proc snmdl::chain::agrees {ratio} {
    variable factor
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "ratio '$ratio' is not a positive number"
    }
    expr {$ratio <= $factor && $ratio >= 1.0 / $factor}
}

# 1 when value lies between the two bounds, given in either order
proc snmdl::chain::between {value a b} {
    expr {$value >= min($a, $b) && $value <= max($a, $b)}
}

# Width and height in um of macro in a LEF file
proc snmdl::chain::size {path macro} {
    if {![file isfile $path]} {
        error "no LEF $path"
    }
    set inside 0
    set sizes {}
    foreach line [split [snmdl::spice::slurp $path] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $macro}]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height
            if {[llength $words] != 4 || $by ne "BY" || ![string is double -strict $width] \
                    || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
                error "$path: SIZE of $macro not understood: [string trim $line]"
            }
            lappend sizes [list $width $height]
        }
    }
    if {[llength $sizes] != 1} {
        error "$path: [llength $sizes] SIZE lines for macro $macro, expected one"
    }
    return [lindex $sizes 0]
}

# A value with an SI prefix and three significant digits
proc snmdl::chain::si {value unit} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    if {$value == 0} {
        return "0 $unit"
    }
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {max(-15, min(0, $exponent))}]
    set prefix [dict get {-15 f -12 p -9 n -6 u -3 m 0 {}} $exponent]
    set scaled [expr {$value / pow(10, $exponent)}]
    set digits [expr {max(0, 2 - int(floor(log10(abs($scaled)))))}]
    return "[format %.${digits}f $scaled] $prefix$unit"
}

# Items of a list as a sentence: "a", "a and b", "a, b and c"
proc snmdl::chain::sentence {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# A figure of a result row, or an error naming it
proc snmdl::chain::need {row name} {
    if {![dict exists $row $name]} {
        error "table: [dict get $row cell] [dict get $row load] [dict get $row corner] has no figure $name"
    }
    set value [dict get $row $name]
    if {![string is double -strict $value]} {
        error "table: figure $name of [dict get $row cell] [dict get $row load] is not a number: '$value'"
    }
    return $value
}

# The power cell of one rate: the figure, or the node ranges when the run
# did not reach full swing
proc snmdl::chain::power_cell {row g} {
    set power [need $row power_${g}ghz_uw]
    foreach name {in_min in_max out_min out_max} {
        set $name [format %.2f [need $row ${name}_${g}ghz_v]]
    }
    if {[need $row swing_${g}ghz]} {
        return [format %.1f $power]
    }
    return "no full swing (input $in_min to $in_max V, output $out_min to $out_max V)"
}

# Markdown tables of the results, rows of cell, load, corner and figures
proc snmdl::chain::tables {rows} {
    variable loads
    variable rates
    if {![llength $rows]} {
        error "table: no results"
    }
    set g [ghz [lindex $rates 0]]
    set delay [list "| cell | load | corner | rise (ps) | fall (ps) | mean (ps) |" \
        "|---|---|---|---|---|---|"]
    set head "| cell | load | corner | static, input low | static, input high | static, mean |"
    set rule "|---|---|---|---|---|---|"
    foreach rate $rates {
        append head " power at [ghz $rate] GHz (uW) |"
        append rule "---|"
    }
    append head " PDP at $g GHz (fJ) |"
    append rule "---|"
    set power [list $head $rule]
    foreach row $rows {
        foreach key {cell load corner} {
            if {![dict exists $row $key]} {
                error "table: a row has no $key"
            }
        }
        set load [dict get $row load]
        if {![dict exists $loads $load]} {
            error "table: unknown load '$load'"
        }
        set first "| [dict get $row cell] | [dict get $loads $load text] | [dict get $row corner] |"
        lappend delay "$first [format %.1f [need $row rise_ps]] | [format %.1f [need $row fall_ps]] | [format %.1f [need $row mean_ps]] |"
        set line "$first [si [need $row static_low_a] A] | [si [need $row static_high_a] A] | [si [need $row static_mean_a] A] |"
        foreach rate $rates {
            append line " [power_cell $row [ghz $rate]] |"
        }
        set pdp [need $row pdp_fj]
        append line " [expr {[need $row swing_${g}ghz] ? [format %.2f $pdp] : "no full swing"}] |"
        lappend power $line
    }
    return [list [join $delay \n] [join $power \n]]
}

# The mean delay of one load at one corner from the rows
proc snmdl::chain::mean {rows load corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row load] eq $load && [dict get $row corner] eq $corner} {
            lappend found [need $row mean_ps]
        }
    }
    if {[llength $found] != 1} {
        error "table: [llength $found] results for $load at $corner, expected one"
    }
    return [lindex $found 0]
}

# The whole of doc/comparison.md. info holds command, commit, changes,
# netlists, ngspice, cell, kit, bias, corners and devices; areas maps each
# cell to {width height lef}; hand is what snmdl::chain::hand returned.
proc snmdl::chain::document {info rows areas hand} {
    variable stages
    variable middle
    variable wire
    variable edge
    variable rail
    variable rates
    variable factor
    foreach key {command commit changes netlists ngspice cell kit bias corners devices} {
        if {![dict exists $info $key]} {
            error "document: no $key"
        }
        set $key [dict get $info $key]
    }
    foreach key {capacitance_ff extracted_ff wire_ff devices_ff low_v start_v half_v
            current_ua hand_ps late_ps rise_ps ratio agrees} {
        if {![dict exists $hand $key]} {
            error "document: the hand figure has no $key"
        }
    }
    lassign [tables $rows] delays powers
    set wire_text [format %g [expr {$wire * 1e15}]]
    set edge_ps [format %g [expr {$edge * 1e12}]]
    set rail_pct [format %g [expr {$rail * 100}]]
    set g [ghz [lindex $rates 0]]
    set windows {}
    foreach rate $rates {
        lassign [window $rate] from to
        lappend windows "from [format %g [expr {$from * 1e9}]] to [format %g [expr {$to * 1e9}]] ns at [ghz $rate] GHz"
    }
    set text {}

    lappend text "<!-- Written by snmdl::chain::document (tcl/bench/chain.tcl); make compare writes it again -->" \
        "# Kit comparison" "" \
        "Every MDL cell is measured against the kit cell it replaces, in one chain bench on the netlists that `signoff extract` writes. The comparison is a study and gates nothing. This page holds the first row, `$cell` against $kit." \
        "" "## Method" "" \
        "Each chain has $stages identical, identically loaded stages and an end stage, driven by an ideal source with $edge_ps ps edges (0 to 100%). Stages 1 to [expr {$middle - 1}] shape the edge and stage $middle is measured. The rise and fall delays are those of stage $middle, from its input to its output at 50% of VDD. The mean is half the pair delay from the input of stage $middle to the output of stage [expr {$middle + 1}], averaged over the two edges, as the MDL paper measures it." \
        "" "| chain | load of every stage |" "|---|---|" \
        "| `$cell`, fan-out 1 | Y0 drives the next stage, Y1 to Y3 are open |" \
        "| `$cell`, every drain loaded | Y0 drives the next stage, Y1 to Y3 each drive the input of a side-load `$cell` whose drains are open |" \
        "| $kit, fan-out 1 | Y drives the next stage |" \
        "| $kit, fan-out 4 | Y drives the next stage and the inputs of three side-load $kit |" \
        "" \
        "Every net from a driver to inputs carries $wire_text fF of wire to ground on top of the wiring extracted inside the cells. Open drains get none. One `$bias` instance biases every `$cell` of a chain, side loads included, from a supply of its own, as a block shares one bias in a row region. Its current is not charged to any stage." \
        "" \
        "Stage $middle has a supply of its own, and the static current and the power are read there. In MDL the injector on an input belongs to the cell, so the `$cell` supply carries the current of its own injector. That current charges the stage's input and, while the input is low, flows on through the previous stage's driver. The charge of the output net comes from the next stage's injector and is counted there. The $kit supply carries the charge of its output net, side-load inputs included, and the leakage. The static current is read at the DC operating point with the input of stage $middle high and low." \
        "" \
        "For the power the chain input toggles at a rate f, so that every stage makes one rise and one fall every 1/f. The power is VDD times the mean current of the stage $middle supply, averaged over whole periods [sentence $windows]. A run reaches full swing when the input and the output of stage $middle both come within $rail_pct% of VDD of each rail in that window. A run that does not is listed with its node ranges instead of a power figure. The power-delay product (PDP) is the $g GHz power times the mean delay."

    lappend text "" "## Stage delay" "" $delays "" \
        "The ratios of the mean delays are these:" ""
    set head "| ratio |"
    set rule "|---|"
    foreach corner $corners {
        append head " $corner |"
        append rule "---|"
    }
    lappend text $head $rule
    foreach {mdl kitload words} [list pn_all kit_fo4 "`$cell` with every drain loaded over $kit at fan-out 4" \
            pn_fo1 kit_fo1 "`$cell` over $kit, both at fan-out 1"] {
        set line "| $words |"
        foreach corner $corners {
            append line " [format %.2f [expr {[mean $rows $mdl $corner] / [mean $rows $kitload $corner]}]] |"
        }
        lappend text $line
    }

    lappend text "" "## Static current and power" "" $powers ""
    set biases {}
    foreach row $rows {
        if {[dict get $row load] eq "pn_all"} {
            lappend biases "[si [need $row bias_a] A] at [dict get $row corner]"
        }
    }
    lappend text "The `$bias` instance draws [sentence $biases] from its own supply for the whole chain."

    lappend text "" "## Area" "" "| cell | size (um) | area (um2) | from |" "|---|---|---|---|"
    dict for {name size} $areas {
        lassign $size width height lef
        lappend text "| $name | $width by $height | [format %.2f [expr {$width * $height}]] | $lef |"
    }
    lappend text "" "The area of `$bias` is not included, because one instance serves a row region."

    dict with hand {
        lappend text "" "## Hand figure for the rise" "" \
            "The rise of a PN node is the injector's current into the next input. The hand figure for the rise of stage $middle (`$cell`, every drain loaded, [lindex $corners 0]) is the charge Q that the node takes from its low level V_L to 50% of VDD over the mean injector current I on the same swing. Q comes from a separate run of the same node (the drain of stage $middle, the wire and the input of stage [expr {$middle + 1}], whose drains drive side loads), with the driver and the receiving injector both off and a source ramping the node from V_L to 50% over the measured rise delay. It therefore holds the gate and junction charge of the devices, the Miller charge of stage [expr {$middle + 1}] and the wire. The node capacitance is Q over that swing. The extracted wiring on the node is the sum of the capacitors on A and Y0 in the netlist of `$cell`. I is the mean current of an injector whose input is swept at DC from V_L to 50%." \
            "" "| figure | value |" "|---|---|" \
            "| node capacitance, from the measured charge | [format %.2f $capacitance_ff] fF |" \
            "| of which extracted wiring on A and Y0 | [format %.2f $extracted_ff] fF |" \
            "| of which wire of the bench | [format %.2f $wire_ff] fF |" \
            "| of which devices (gate, junction, Miller) | [format %.2f $devices_ff] fF |" \
            "| V_L, low level of the node | [format %.3f $low_v] V |" \
            "| 50% of VDD | [format %.3f $half_v] V |" \
            "| mean injector current from V_L to 50% | [format %.1f $current_ua] uA |" \
            "| hand figure, C (50% - V_L) / I | [format %.1f $hand_ps] ps |" \
            "| measured rise delay | [format %.1f $rise_ps] ps |" \
            "| hand figure over measurement | [format %.2f $ratio] |" \
            "| node level when the input crosses 50% | [format %.3f $start_v] V |" \
            "| hand figure from that level, C (50% - that level) / I | [format %.1f $late_ps] ps |" \
            ""
        set verdict [expr {$agrees ? "agrees with the measurement within a factor of [format %g $factor]" \
            : "misses the measurement by more than a factor of [format %g $factor]"}]
        set between [between $rise_ps $hand_ps $late_ps]
        lappend text "The hand figure $verdict. The measured delay starts when the input crosses 50%, and by then the node has already left V_L, because the driver of stage $middle lets go while its input is still falling. From that level the same charge and current give the second figure, which leaves out the injector current that the driver still sinks at first. The measured rise delay lies [expr {$between ? "between" : "outside"}] the two figures."
        lappend text "" "## Misses" ""
        if {$agrees} {
            lappend text "None."
        } else {
            lappend text "- The hand figure for the rise is [format %.2f $ratio] times the measured rise delay, outside the factor of [format %g $factor]. The bench stands, and the cause is not known."
        }
    }

    lappend text "" "## Run" "" "| cell | devices in the extracted netlist |" "|---|---|"
    dict for {name list} [dict get $info devices] {
        lappend text "| $name | [join $list {, }] |"
    }
    lappend text ""
    set tree [expr {[llength $changes] ? "the working tree had uncommitted changes in [join $changes {, }]" : "the working tree was clean"}]
    lappend text "These figures were written by `$command` at commit $commit, and $tree. The netlists in $netlists come from `signoff extract` (`make compare` runs it before the bench). The simulator was $ngspice, one thread a run."
    return "[join $text \n]\n"
}

# tclsh tcl/bench/chain.tcl NETLISTS RUN DOC ?-corners LIST? ?-cell NAME?
# ?-kit NAME? ?-bias NAME?
proc snmdl::chain::compare {netlists run doc args} {
    variable here
    variable loads
    set root [file dirname [file dirname $here]]
    set options [snmdl::spice::options \
        [dict create -corners {tt ss} -cell pn_inv4 -kit sg13g2_inv_1 -bias inj_bias] $args]
    set corners [dict get $options -corners]
    set mdl [dict get $options -cell]
    set kit [dict get $options -kit]
    set bias [dict get $options -bias]
    foreach corner $corners {
        snmdl::spice::corner $corner
    }

    # areas first, so that a missing LEF stops the run before the simulations
    set kitlef [file join [snmdl::spice::pdk] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set areas [dict create]
    foreach {name lef} [list $mdl [file join $root lef $mdl.lef] $kit $kitlef] {
        set shown [string map [list $root/ "" [file dirname [snmdl::spice::pdk]] {$PDK_ROOT}] $lef]
        dict set areas $name [list {*}[size $lef $name] $shown]
    }

    set rows {}
    set hand {}
    foreach corner $corners {
        dict for {load spec} $loads {
            set cell [expr {[dict get $spec kind] eq "mdl" ? $mdl : $kit}]
            set setup [dict create cell $cell bias $bias folder $netlists load $load]
            set folder [file join $run $corner $load]
            puts "chain: $cell $load $corner"
            set figures [stage $setup $corner $folder]
            lappend rows [dict merge [dict create cell $cell load $load corner $corner] $figures]
            if {$load eq "pn_all" && $corner eq [lindex $corners 0]} {
                set hand [hand $setup $corner [file join $folder hand] $figures]
            }
        }
    }

    lassign [snmdl::spice::tree $root [string map [list $root/ ""] [file normalize $doc]]] commit changes
    set command [list tclsh tcl/bench/chain.tcl $netlists $run $doc {*}$args]
    set ngspice [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v]] 0]
    set devices [dict create]
    foreach name [list $mdl $bias $kit] {
        dict set devices $name [devices [file join $netlists $name.spice] $name]
    }
    set info [dict create command $command commit $commit changes $changes netlists $netlists devices $devices \
        ngspice [expr {$ngspice eq "" ? "ngspice" : $ngspice}] cell $mdl kit $kit \
        bias $bias corners $corners]
    set text [document $info $rows $areas $hand]
    file mkdir [file dirname $doc]
    snmdl::spice::write $doc $text
    puts "chain: wrote $doc"
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tcl/bench/chain.tcl NETLISTS RUN DOC ?-corners LIST? ?-cell NAME? ?-kit NAME? ?-bias NAME?"
        exit 2
    }
    if {[catch {snmdl::chain::compare {*}$argv} message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
