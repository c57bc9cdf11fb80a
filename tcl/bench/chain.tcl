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

    # A rate whose power is also given from the first rate's energy per
    # cycle, since a chain may not pass pulses that short at all
    variable activity 5e9

    # The hand figure for the rise must land within this factor.
    variable factor 2.0

    # The chains, one a setup. A chain repeats its roles from stage 1 on,
    # and a role without a cell is the setup's own cell, which must fall on
    # the middle stage. Role keys: in (the switching input, default A), out
    # (output ports, default the drains Y0 ... or else Y; the first drives
    # the next stage), side (side-load stages on the output: a count on the
    # first output's net, or "all" for one on each other drain), side_cell
    # (the cell of the side loads, default the stage's own; another cell
    # takes the net on A), held (inputs tied high to VDD or held low by a
    # 0 V source), receiver (a cell whose input A lands on the output net),
    # unit (a cell whose input A takes each drain of every receiver and side
    # load, its own drains open; without it those drains are open) and bias
    # (a bias port the cell must have). mean is "pair", half the delay of
    # the middle stage and the next, or "edges", the middle stage alone.
    # kit marks a kit cell, whose size comes from the kit's LEF, and a
    # cell of the composites table is the bench's own subcircuit. The sizing
    # sweep measures its pn_inv4 variants in pn_own, because a variant's
    # inputs stand for its own library and pn_inv1 is not built for a
    # variant's bias.
    variable loads [dict create \
        inv1_fo1 {cell pn_inv1 chain {{bias VBP}}
            text "fan-out 1 (Y to the next stage)"
            chain_text {`pn_inv1`, fan-out 1} stage_text {Y drives the next stage}} \
        pn_fo1 {cell pn_inv4 chain {{bias VBP}}
            text "fan-out 1 (Y0 to the next stage, Y1 to Y3 open)"
            chain_text {`pn_inv4`, fan-out 1} stage_text {Y0 drives the next stage, Y1 to Y3 are open}} \
        pn_all {cell pn_inv4 chain {{bias VBP side all side_cell pn_inv1 unit pn_inv1}}
            text "every drain loaded (Y0 to the next stage, Y1 to Y3 to side-load `pn_inv1`)"
            chain_text {`pn_inv4`, every drain loaded}
            stage_text {Y0 drives the next stage, Y1 to Y3 each drive the input of a side-load `pn_inv1`, whose drain lands on one more `pn_inv1`}} \
        pn_own {cell pn_inv4 chain {{bias VBP side all}}
            text "every drain loaded by its own cell (Y0 to the next stage, Y1 to Y3 to side loads of the same cell, drains open)"
            chain_text {`pn_inv4`, every drain loaded by its own cell}
            stage_text {Y0 drives the next stage, Y1 to Y3 each drive the input of a side-load stage of the same cell, whose drains are open}} \
        kit_fo1 {cell sg13g2_inv_1 kit 1 chain {{}} text "fan-out 1"
            chain_text {sg13g2_inv_1, fan-out 1} stage_text {Y drives the next stage}} \
        kit_fo4 {cell sg13g2_inv_1 kit 1 chain {{side 3}} text "fan-out 4 (next stage and 3 side loads)"
            chain_text {sg13g2_inv_1, fan-out 4} stage_text {Y drives the next stage and the inputs of three side-load sg13g2_inv_1}} \
        aoi_fo1 {cell pn_aoi22 chain {{bias VBP held {C low D low}}}
            text "fan-out 1, A switching (B open, C and D held low)"
            chain_text {`pn_aoi22`, fan-out 1}
            stage_text {Y drives A of the next stage. B has no driver and floats high on its own injector, C and D are held low by a 0 V source}} \
        kit_aoi_fo1 {cell sg13g2_a22oi_1 kit 1 chain {{in A1 held {A2 high B1 low B2 low}}}
            text "fan-out 1, A1 switching (A2 high, B1 and B2 held low)"
            chain_text {sg13g2_a22oi_1, fan-out 1}
            stage_text {Y drives A1 of the next stage. A2 is tied to VDD, B1 and B2 are held low by a 0 V source}} \
        oai_fo1 {cell np_oai22 chain {{bias VBN held {C high}}}
            text "fan-out 1, A switching (B and D open, C tied high)"
            chain_text {`np_oai22`, fan-out 1}
            stage_text {Y drives A of the next stage. B and D have no driver and float low on their own injectors, C is tied to VDD}} \
        kit_oai_fo1 {cell sg13g2_o21ai_1 kit 1 chain {{in A2 held {A1 low B1 high}}}
            text "fan-out 1, A2 switching (A1 held low, B1 high)"
            chain_text {sg13g2_o21ai_1, fan-out 1}
            stage_text {Y drives A2 of the next stage. A1 is held low by a 0 V source, B1 is tied to VDD}} \
        kit_o22ai_fo1 {cell bench_o22ai kit 1 chain {{held {B low C high D low}}}
            text "fan-out 1, A switching (B and D held low, C high)"
            chain_text {`bench_o22ai` (two sg13g2_or2_1 into sg13g2_nand2_1), fan-out 1}
            stage_text {Each stage is one sg13g2_or2_1 on A and B and one on C and D, both into a sg13g2_nand2_1, whose Y drives A of the next stage. B and D are held low by a 0 V source, C is tied to VDD}} \
        nn_mixed {cell nn_buf mean edges chain {{cell sg13g2_inv_1} {bias VBN receiver pn_inv1 unit pn_inv1}}
            text "between sg13g2_inv_1 stages (Y0 to a receiving `pn_inv1` and the next stage, Y1 open)"
            chain_text {`nn_buf` between sg13g2_inv_1 stages}
            stage_text {Stages 1, 3, 5 and the end stage are sg13g2_inv_1, each driving A of the next `nn_buf`. Each `nn_buf` drives with Y0 the input of a receiving `pn_inv1` (the net's injector, its drain on one more `pn_inv1`) and the next sg13g2_inv_1, and Y1 is open}} \
        kit_mixed {cell sg13g2_inv_1 kit 1 mean edges chain {{cell sg13g2_inv_1} {receiver pn_inv1 unit pn_inv1}}
            text "in place of `nn_buf` (Y to a receiving `pn_inv1` and the next stage)"
            chain_text {sg13g2_inv_1 in place of `nn_buf`}
            stage_text {The same chain with sg13g2_inv_1 in every `nn_buf` position, its Y on the input of the same receiving `pn_inv1` and on the next stage}}]

    # MDL setup, kit setup and the words of each ratio of mean delays.
    # compare runs the setups named here unless told otherwise.
    variable ratios {
        inv1_fo1 kit_fo1 "`pn_inv1` over sg13g2_inv_1, both at fan-out 1"
        pn_all kit_fo4 "`pn_inv4` with every drain loaded over sg13g2_inv_1 at fan-out 4"
        pn_fo1 kit_fo1 "`pn_inv4` over sg13g2_inv_1, both at fan-out 1"
        aoi_fo1 kit_aoi_fo1 "`pn_aoi22` over sg13g2_a22oi_1, both at fan-out 1"
        oai_fo1 kit_oai_fo1 "`np_oai22` over sg13g2_o21ai_1, both at fan-out 1"
        oai_fo1 kit_o22ai_fo1 "`np_oai22` over `bench_o22ai`, both at fan-out 1"
        nn_mixed kit_mixed "`nn_buf` over sg13g2_inv_1 in its place"
    }

    # Stages of several kit cells, as subcircuits that the bench writes
    # into the deck. Each part maps its ports to the composite's ports or
    # to nets inside, which carry wire like any other net; VDD and VSS go
    # to the composite's own. bench_o22ai is Y = !((A|B) & (C|D)), because
    # the kit has no sg13g2_o22ai_1. A enters its sg13g2_or2_1 on pin B and
    # that cell drives pin A of the nand, so that in both cells the
    # switching input gates the device next to the output, as in the
    # other AOI and OAI setups.
    variable composites [dict create \
        bench_o22ai {ports {A B C D Y VDD VSS} parts {
            ab {cell sg13g2_or2_1 nets {B A A B X ab}}
            cd {cell sg13g2_or2_1 nets {B C A D X cd}}
            y  {cell sg13g2_nand2_1 nets {A ab B cd Y Y}}}}]

    variable names [dict create \
        static {static_high_a static_low_a out_low_v out_high_v bias_a held_a} \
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

# The outputs of a cell: its drains Y0 ... in order, or else Y
proc snmdl::chain::outputs {ports} {
    set drains [drains $ports]
    expr {[llength $drains] ? $drains : "Y"}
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

# A setup resolved: its roles with defaults filled in and checked, the
# ports of every cell, the include lines, and the bias nets that its cells
# take (VBP, VBN), with the bias cell's ports when there are any
proc snmdl::chain::cells {setup} {
    variable loads
    variable composites
    variable stages
    variable middle
    set load [dict get $setup load]
    if {![dict exists $loads $load]} {
        error "unknown load '$load', expected one of: [dict keys $loads]"
    }
    set folder [dict get $setup folder]
    set ports [dict create]
    set lines {}
    set roles {}
    foreach role [dict get $loads $load chain] {
        set role [dict merge {in A side 0 held {} receiver {} unit {}} $role]
        dict set role measured [expr {![dict exists $role cell]}]
        if {[dict get $role measured]} {
            dict set role cell [dict get $setup cell]
        }
        if {![dict exists $role side_cell]} {
            dict set role side_cell [dict get $role cell]
        }
        foreach cell [list [dict get $role cell] [dict get $role side_cell] \
                {*}[dict get $role receiver] {*}[dict get $role unit]] {
            if {[dict exists $ports $cell]} {
                continue
            }
            set netlists [list $cell]
            if {[dict exists $composites $cell]} {
                set netlists [lsort -unique [lmap {name part} [dict get $composites $cell parts] {dict get $part cell}]]
            }
            foreach name $netlists {
                if {![dict exists $ports $name]} {
                    set path [file normalize [file join $folder $name.spice]]
                    dict set ports $name [snmdl::spice::ports $path $name]
                    lappend lines ".include $path"
                }
            }
            if {[dict exists $composites $cell]} {
                lappend lines [composite $cell $ports]
                dict set ports $cell [dict get $composites $cell ports]
            }
        }
        set cell [dict get $role cell]
        set own [dict get $ports $cell]
        set need [list [dict get $role in] VDD VSS]
        if {[dict exists $role bias]} {
            lappend need [dict get $role bias]
        }
        foreach port [concat $need [dict keys [dict get $role held]]] {
            if {$port ni $own} {
                error "$cell has no port $port"
            }
        }
        dict for {port level} [dict get $role held] {
            if {$level ni {high low}} {
                error "$cell: input $port is held '$level', not high or low"
            }
        }
        set drains [drains $own]
        if {[dict get $role side] eq "all" && ![llength $drains]} {
            error "$cell has no drain Y0 ..."
        }
        if {![dict exists $role out]} {
            dict set role out [outputs $own]
        }
        foreach port [dict get $role out] {
            if {$port ni $own} {
                error "$cell has no port $port"
            }
        }

        # receivers, units and side loads of another cell take the net on A
        set side_cell [dict get $role side_cell]
        set takers [concat [dict get $role receiver] [dict get $role unit]]
        if {$side_cell ne $cell} {
            lappend takers $side_cell
        }
        foreach other $takers {
            if {"A" ni [dict get $ports $other]} {
                error "$other has no port A"
            }
        }
        set listeners [dict get $role receiver]
        if {[dict get $role side] ne "0"} {
            lappend listeners $side_cell
        }
        if {[dict get $role unit] ne ""} {
            foreach other $listeners {
                set list [dict get $ports $other]
                if {[lindex [outputs $list] 0] ni $list} {
                    error "$other has no drain Y0 ... or Y for the unit [dict get $role unit]"
                }
            }
        }
        lappend roles $role
    }
    if {![llength $roles]} {
        error "load $load has no stages"
    }
    if {![dict get [lindex $roles [expr {($middle - 1) % [llength $roles]}]] measured]} {
        error "load $load: stage $middle is not [dict get $setup cell]"
    }

    set biasnets {}
    foreach net {VBP VBN} {
        dict for {cell list} $ports {
            if {$net in $list && $net ni $biasnets} {
                lappend biasnets $net
            }
        }
    }
    set biasports {}
    if {[llength $biasnets]} {
        set bias [dict get $setup bias]
        set path [file normalize [file join $folder $bias.spice]]
        set biasports [snmdl::spice::ports $path $bias]
        lappend lines ".include $path"
    }
    return [dict create lines $lines roles $roles ports $ports biasnets $biasnets biasports $biasports]
}

# The subcircuit of a composite stage, its parts' ports given in ports.
# Every port of a part must be connected and every port of the composite
# must reach a part, so that no input floats and no output is left behind.
proc snmdl::chain::composite {name ports} {
    variable composites
    variable wire
    if {![dict exists $composites $name]} {
        error "no composite $name"
    }
    set own [dict get $composites $name ports]
    foreach port {VDD VSS} {
        if {$port ni $own} {
            error "composite $name has no port $port"
        }
    }
    set lines [list "* $name: the chain bench's own stage of kit cells" ".subckt $name $own"]
    set used {VDD VSS}
    set inside [dict create]
    dict for {part spec} [dict get $composites $name parts] {
        set cell [dict get $spec cell]
        set nets [dict merge [dict get $spec nets] {VDD VDD VSS VSS}]
        foreach port [dict get $ports $cell] {
            if {![dict exists $nets $port]} {
                error "composite $name: port $port of $part ($cell) is not connected"
            }
        }
        lappend lines [instance $part $cell [dict get $ports $cell] $nets]
        foreach net [dict values $nets] {
            if {$net in $own} {
                lappend used $net
            } else {
                dict incr inside $net
            }
        }
    }
    foreach port $own {
        if {$port ni $used} {
            error "composite $name: port $port reaches no part"
        }
    }
    dict for {net count} $inside {
        if {$count < 2} {
            error "composite $name: net $net touches one port only"
        }
        lappend lines "cw_$net $net VSS $wire"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Nets that every instance of a cell shares: ground and its bias ports
proc snmdl::chain::common {ports} {
    set nets {VSS 0}
    foreach net {VBP VBN} {
        if {$net in $ports} {
            dict set nets $net $net
        }
    }
    return $nets
}

# The chain of one setup: the instances and wires from the input net n0
# to the end stage, the middle stage on VDDM and the bias on VDDB. Inputs
# held low sit on the net held, those of the middle stage on held_m, and
# the middle stage's inputs tied high on high_m, fed from VDDM through
# vhighm, so that what they draw counts in the stage.
#
# A middle stage whose input injector is an NMOS (VBN) and whose driver
# is another cell takes its input through vim, because that injector's
# current enters by the input from a supply that no stage of its own
# carries. In a chain of one NP cell the stage before carries it, as the
# middle stage carries that of the next, so there is no vim.
#
# Returns the text, whether vim is there, and the probes of the held
# inputs of the middle stage.
proc snmdl::chain::circuit {setup} {
    variable stages
    variable middle
    variable wire
    set chain [cells $setup]
    set lines [dict get $chain lines]
    set roles [dict get $chain roles]
    set biasnets [dict get $chain biasnets]
    if {[llength $biasnets]} {
        set nets {VDD VDDB VSS 0}
        foreach net $biasnets {
            dict set nets $net $net
        }
        lappend lines [instance bias [dict get $setup bias] [dict get $chain biasports] $nets]
    }

    set wires {}
    set sources {}
    set probes [dict create input 0 held 0 low 0 high 0]
    for {set k 1} {$k <= $stages + 1} {incr k} {
        set role [lindex $roles [expr {($k - 1) % [llength $roles]}]]
        set cell [dict get $role cell]
        set ports [dict get $chain ports $cell]
        set common [common $ports]
        set in n[expr {$k - 1}]
        set driver [dict get [lindex $roles [expr {($k - 2) % [llength $roles]}]] cell]
        if {$k == $middle && "VBN" in $ports && $driver ne $cell} {
            lappend sources "vim $in m_in 0"
            set in m_in
            dict set probes input 1
        }
        set nets [dict merge $common [list [dict get $role in] $in \
            VDD [expr {$k == $middle ? "VDDM" : "VDD"}]]]
        set held [held $role [expr {$k == $middle}]]
        set nets [dict merge $nets $held]
        foreach net [dict values $held] {
            switch -- $net {
                held_m {dict set probes held 1}
                high_m {dict set probes high 1}
                held {dict set probes low 1}
            }
        }
        set loaded {}
        if {$k <= $stages} {
            set outs [dict get $role out]
            dict set loaded [lindex $outs 0] n$k
            if {[dict get $role side] eq "all"} {
                foreach out [lrange $outs 1 end] {
                    dict set loaded $out s${k}_[string tolower $out]
                }
            }
            set nets [dict merge $nets $loaded]
            lappend wires {*}[dict values $loaded]
        }
        lappend lines [instance $k $cell $ports $nets]
        if {[dict size $loaded]} {
            lassign [fanout $k $role $chain $loaded] more extra
            lappend lines {*}$more
            lappend wires {*}$extra
        }
    }
    foreach net $wires {
        lappend lines "cw_$net $net 0 $wire"
    }
    if {[dict get $probes low]} {
        lappend lines "vheld held 0 0"
    }
    set held {}
    if {[dict get $probes held]} {
        lappend lines "vheldm held_m 0 0"
        lappend held vheldm
    }
    if {[dict get $probes high]} {
        lappend lines "vhighm VDDM high_m 0"
        lappend held vhighm
    }
    lappend lines {*}$sources
    return [dict create text [join $lines \n] input [dict get $probes input] held $held]
}

# The side loads and the receiver of one stage, named after it. loaded
# maps the stage's first output and, with side "all", its other outputs
# to their nets. Returns the instance lines and the nets from those loads
# to their units.
proc snmdl::chain::fanout {name role chain loaded} {
    set cell [dict get $role cell]
    set side_cell [dict get $role side_cell]
    set unit [dict get $role unit]
    set first [lindex [dict values $loaded] 0]
    set side [dict get $role side]
    set sides [lrange [dict values $loaded] 1 end]
    if {$side ne "all"} {
        set sides [lrepeat $side $first]
    }
    set lines {}
    set wires {}
    set j 0
    foreach net $sides {
        incr j
        if {$side_cell eq $cell} {
            set nets [dict merge [common [dict get $chain ports $cell]] \
                [list [dict get $role in] $net VDD VDD] [held $role 0]]
        } else {
            set nets [dict merge [common [dict get $chain ports $side_cell]] [list A $net VDD VDD]]
        }
        lassign [listener ${name}_$j $side_cell $nets $chain $unit] more extra
        lappend lines {*}$more
        lappend wires {*}$extra
    }
    set receiver [dict get $role receiver]
    if {$receiver ne ""} {
        set nets [dict merge [common [dict get $chain ports $receiver]] [list A $first VDD VDD]]
        lassign [listener r$name $receiver $nets $chain $unit] more extra
        lappend lines {*}$more
        lappend wires {*}$extra
    }
    return [list $lines $wires]
}

# A receiver or side load with the given nets and, where unit names a
# cell, each of its outputs on input A of a unit load of its own, whose
# outputs stay open. Returns the instance lines and the nets from those
# outputs to the units, which carry wire.
proc snmdl::chain::listener {name cell nets chain unit} {
    set ports [dict get $chain ports $cell]
    set lines {}
    set wires {}
    if {$unit ne ""} {
        set other [dict get $chain ports $unit]
        foreach out [outputs $ports] {
            set net d${name}_[string tolower $out]
            dict set nets $out $net
            lappend wires $net
            lappend lines [instance u${name}_[string tolower $out] $unit $other \
                [dict merge [common $other] [list A $net VDD VDD]]]
        }
    }
    return [list [linsert $lines 0 [instance $name $cell $ports $nets]] $wires]
}

# The nets of the held inputs of a role: VDD or high_m (middle stage) for
# high, held or held_m for low
proc snmdl::chain::held {role middle} {
    set nets [dict create]
    dict for {port level} [dict get $role held] {
        if {$level eq "high"} {
            dict set nets $port [expr {$middle ? "high_m" : "VDD"}]
        } else {
            dict set nets $port [expr {$middle ? "held_m" : "held"}]
        }
    }
    return $nets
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
    set input 0
    set held {}
    if {$kind eq "hand"} {
        lappend lines [hand_circuit $setup $corner {*}$args]
    } else {
        set circuit [circuit $setup]
        lappend lines [dict get $circuit text]
        set input [dict get $circuit input]
        set held [dict get $circuit held]
    }
    set supply [expr {$input ? "-i(vddm) + i(vim)" : "-i(vddm)"}]
    lappend lines "" ".control"
    switch -- $kind {
        static {
            # each op is a plot of its own, so print before the next
            lappend lines "op" \
                "let i_high = $supply" "let v_low = v($out)" "let i_bias = -i(vddb)" \
                "let i_held = [expr {[llength $held] ? [join [lmap probe $held {format i(%s) $probe}] { + }] : 0}]" \
                {echo "static_high_a = $&i_high"} {echo "out_low_v = $&v_low"} \
                {echo "bias_a = $&i_bias"} {echo "held_a = $&i_held"} \
                "alter vin dc = $vdd" "op" \
                "let i_low = $supply" "let v_high = v($out)" \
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
                "meas tran i_avg avg i(vddm) from=$from to=$to"
            set supply -i_avg
            if {$input} {
                lappend lines "meas tran i_input avg i(vim) from=$from to=$to"
                set supply "-i_avg + i_input"
            }
            lappend lines \
                "meas tran in_min min v($in) from=$from to=$to" \
                "meas tran in_max max v($in) from=$from to=$to" \
                "meas tran out_min min v($out) from=$from to=$to" \
                "meas tran out_max max v($out) from=$from to=$to" \
                "let i_supply = $supply" \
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
# VBP on VDD) and its drains loaded as in the chain, the node ramped by vq
# from the low level to 50%. A second stage alone, its input swept by vi,
# gives the injector current over the same swing.
proc snmdl::chain::hand_circuit {setup corner low ramp} {
    variable wire
    variable middle
    set chain [cells $setup]
    set cell [dict get $setup cell]
    set ports [dict get $chain ports $cell]
    if {"VBP" ni $ports || ![llength [drains $ports]]} {
        error "the hand figure is for PN loads only"
    }
    set lines [dict get $chain lines]
    set biasports [dict get $chain biasports]
    foreach value [list $low $ramp] {
        if {![string is double -strict $value]} {
            error "hand deck: '$value' is not a number"
        }
    }
    if {$ramp <= 0} {
        error "hand deck: the ramp must be longer than zero"
    }
    set vdd [vdd $corner]
    set common {VBP VBP VSS 0 VDD VDD}
    lappend lines [instance bias [dict get $setup bias] $biasports {VBP VBP VDD VDDB VSS 0}]
    lappend lines "vlow a_low 0 0"
    lappend lines [instance driver $cell $ports [dict merge $common [list A a_low [lindex [drains $ports] 0] q]]]
    lappend lines "cw_q q 0 $wire"

    # the receiver's drains loaded as those of the next stage in the chain,
    # the first one by a stand-in for the stage after with its drains open
    set roles [dict get $chain roles]
    set role [lindex $roles [expr {$middle % [llength $roles]}]]
    if {[dict get $role cell] ne $cell} {
        error "the hand figure needs stage [expr {$middle + 1}] to be $cell"
    }
    set outs [dict get $role out]
    set loaded [dict create [lindex $outs 0] r1]
    if {[dict get $role side] eq "all"} {
        set j 1
        foreach out [lrange $outs 1 end] {
            dict set loaded $out r[incr j]
        }
    }
    lappend lines [instance load1 $cell $ports [dict merge $common {A r1}]]
    lassign [fanout receiver $role $chain $loaded] more wires
    lappend lines [instance receiver $cell $ports [dict merge {A q VBP VDD VSS 0 VDD VDD} $loaded]] {*}$more
    foreach net [concat [dict values $loaded] $wires] {
        lappend lines "cw_$net $net 0 $wire"
    }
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

    variable loads
    set mean pair
    if {[dict exists $loads [dict get $setup load] mean]} {
        set mean [dict get $loads [dict get $setup load] mean]
    }
    set result [dict merge [picoseconds $delay $mean] [dict create \
        out_at_input_v [dict get $delay out_at_input_v] \
        static_low_a [dict get $static static_low_a] \
        static_high_a [dict get $static static_high_a] \
        static_mean_a [expr {([dict get $static static_low_a] + [dict get $static static_high_a]) / 2}] \
        low_v [dict get $static out_low_v] \
        bias_a [dict get $static bias_a] \
        held_a [dict get $static held_a]]]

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
    return [dict merge $result [activity $result $vdd [lindex $rates 0]]]
}

# Power and PDP at the activity rate, from the energy per cycle of the
# run at rate beyond the mean static power: P = P_static + f E. Empty when
# that run did not reach full swing; a negative energy is an error.
proc snmdl::chain::activity {result vdd rate} {
    variable activity
    set g [ghz $rate]
    if {![dict get $result swing_${g}ghz]} {
        return {}
    }
    set static_uw [expr {[dict get $result static_mean_a] * $vdd * 1e6}]
    set energy_fj [expr {([dict get $result power_${g}ghz_uw] - $static_uw) / $rate * 1e9}]
    if {$energy_fj < 0} {
        error [format "the %s GHz run gives %.6g uW, below the static %.6g uW" $g \
            [dict get $result power_${g}ghz_uw] $static_uw]
    }
    set power [expr {$static_uw + $activity * $energy_fj * 1e-9}]
    return [dict create cycle_fj $energy_fj activity_uw $power \
        activity_pdp_fj [expr {$power * [dict get $result mean_ps] / 1000}]]
}

# Stage delay of one pn_inv4 variant with every drain loaded by its own
# cell (pn_own), for the sizing sweep. run is the run folder, folder holds
# CELL.spice and BIAS.spice. Returns rise_ps, fall_ps and mean_ps.
proc snmdl::chain::variant_delay {run corner folder args} {
    set setup [dict create cell pn_inv4 bias inj_bias load pn_own]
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

# Rise, fall and mean in ps. The mean is half the pair delay over both
# edges ("pair") or the mean of the stage's own rise and fall ("edges").
proc snmdl::chain::picoseconds {delay {mean pair}} {
    switch -- $mean {
        pair {
            set value [expr {([dict get $delay pair_rise_s] + [dict get $delay pair_fall_s]) / 4}]
        }
        edges {
            set value [expr {([dict get $delay rise_s] + [dict get $delay fall_s]) / 2}]
        }
        default {
            error "unknown mean '$mean', expected pair or edges"
        }
    }
    dict create \
        rise_ps [expr {[dict get $delay rise_s] * 1e12}] \
        fall_ps [expr {[dict get $delay fall_s] * 1e12}] \
        mean_ps [expr {$value * 1e12}]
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

# The rows whose run at the activity rate reached full swing, each as
# "CELL LOAD at CORNER: X uW in the run, Y uW from the energy a cycle"
proc snmdl::chain::activity_checks {rows} {
    variable activity
    variable loads
    set g [ghz $activity]
    set found {}
    foreach row $rows {
        if {[dict exists $row swing_${g}ghz] && [dict get $row swing_${g}ghz] && [dict exists $row activity_uw]} {
            lappend found [format "%s, %s, at %s: %.1f uW in the run, %.1f uW from the energy a cycle" \
                [dict get $row cell] [dict get $loads [dict get $row load] text] [dict get $row corner] \
                [dict get $row power_${g}ghz_uw] [dict get $row activity_uw]]
        }
    }
    return $found
}

# Markdown tables of the results, rows of cell, load, corner and figures
proc snmdl::chain::tables {rows} {
    variable loads
    variable rates
    variable activity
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
    set a [ghz $activity]
    append head " PDP at $g GHz (fJ) | energy a cycle (fJ) | power at $a GHz activity (uW) | PDP at $a GHz activity (fJ) |"
    append rule "---|---|---|---|"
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
        # expr would turn a formatted 1.90 back into 1.9
        set pdp "no full swing"
        if {[need $row swing_${g}ghz]} {
            set pdp [format %.2f [need $row pdp_fj]]
        }
        append line " $pdp |"
        if {[need $row swing_${g}ghz]} {
            append line [format " %.2f | %.1f | %.2f |" [need $row cycle_fj] [need $row activity_uw] \
                [need $row activity_pdp_fj]]
        } else {
            append line " no full swing | no full swing | no full swing |"
        }
        lappend power $line
    }
    return [list [join $delay \n] [join $power \n]]
}

# The mean delay of one load at one corner from the rows
proc snmdl::chain::mean {rows load corner} {
    need [row $rows $load $corner] mean_ps
}

# The one row of a load at a corner
proc snmdl::chain::row {rows load corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row load] eq $load && [dict get $row corner] eq $corner} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "table: [llength $found] results for $load at $corner, expected one"
    }
    return [lindex $found 0]
}

# A ratio of two positive figures, with two decimals below 100 and as
# mantissa and power of ten from there, since an MDL static current is
# some 10^5 times a kit cell's leakage
proc snmdl::chain::times {value base} {
    foreach number [list $value $base] {
        if {![string is double -strict $number] || $number <= 0} {
            error "table: no ratio of $value over $base"
        }
    }
    set ratio [expr {double($value) / $base}]
    if {[format %.2f $ratio] < 100} {
        return [format %.2f $ratio]
    }
    set exponent [expr {int(floor(log10($ratio)))}]
    set mantissa [expr {$ratio / pow(10, $exponent)}]
    if {[format %.1f $mantissa] eq "10.0"} {
        set mantissa 1.0
        incr exponent
    }
    return [format %.1fe%d $mantissa $exponent]
}

# The ratio of a figure of two rows that exists only at full swing of the
# first rate, or "no full swing" when either row fell short
proc snmdl::chain::swung_ratio {mine theirs name} {
    variable rates
    set g [ghz [lindex $rates 0]]
    if {![need $mine swing_${g}ghz] || ![need $theirs swing_${g}ghz]} {
        return "no full swing"
    }
    times [need $mine $name] [need $theirs $name]
}

# The area in um2 of a cell of areas, or the sum over a composite's cells
proc snmdl::chain::area {areas name} {
    if {![dict exists $areas $name]} {
        error "table: no area of $name"
    }
    set entry [dict get $areas $name]
    if {[lindex $entry 0] eq "parts"} {
        set sum 0.0
        foreach part [lindex $entry 1] {
            if {![dict exists $areas $part] || [lindex [dict get $areas $part] 0] eq "parts"} {
                error "table: no area of $part, a cell of $name"
            }
            set sum [expr {$sum + [area $areas $part]}]
        }
        return $sum
    }
    lassign $entry width height
    if {[llength $entry] != 3 || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "table: area of $name not understood: $entry"
    }
    return [expr {$width * $height}]
}

# The cells of a composite in words: "two sg13g2_or2_1 and one sg13g2_nand2_1"
proc snmdl::chain::parts_text {parts} {
    set counts [dict create]
    foreach part $parts {
        dict incr counts $part
    }
    set items {}
    dict for {part count} $counts {
        set word [expr {$count <= 4 ? [lindex {zero one two three four} $count] : $count}]
        lappend items "$word $part"
    }
    return [sentence $items]
}

# A cell as the page names it: a kit cell bare, a composite with its cells
proc snmdl::chain::named {cell} {
    variable composites
    if {![dict exists $composites $cell]} {
        return $cell
    }
    set parts [lmap {name part} [dict get $composites $cell parts] {dict get $part cell}]
    return "`$cell` ([parts_text $parts])"
}

# The setups that rows hold, in the order of the table of setups
proc snmdl::chain::present {rows} {
    variable loads
    set found {}
    foreach row $rows {
        lappend found [dict get $row load]
    }
    set list {}
    foreach load [dict keys $loads] {
        if {$load in $found} {
            lappend list $load
        }
    }
    return $list
}

# The whole of doc/comparison.md. info holds command, commit, changes,
# netlists, ngspice, bias, corners and devices; areas maps each cell to
# {width height lef} and each composite to {parts LIST}; hand is what
# snmdl::chain::hand returned, or empty when the rows hold no pn_all.
proc snmdl::chain::document {info rows areas hand} {
    variable stages
    variable middle
    variable wire
    variable edge
    variable rail
    variable rates
    variable activity
    variable factor
    variable loads
    variable ratios
    foreach key {command commit changes netlists ngspice bias corners devices} {
        if {![dict exists $info $key]} {
            error "document: no $key"
        }
        set $key [dict get $info $key]
    }
    if {[llength $hand]} {
        foreach key {capacitance_ff extracted_ff wire_ff devices_ff low_v start_v half_v
                current_ua hand_ps late_ps rise_ps ratio agrees} {
            if {![dict exists $hand $key]} {
                error "document: the hand figure has no $key"
            }
        }
    }
    lassign [tables $rows] delays powers
    set present [present $rows]

    # pairs compared: both setups present, or neither. A kit setup that
    # several ratios share needs one of their MDL setups.
    set matched {}
    foreach {mdl kit words} $ratios {
        if {$mdl in $present} {
            lappend matched $kit
        }
    }
    set pairs {}
    set against {}
    foreach {mdl kit words} $ratios {
        if {$mdl ni $present && $kit ni $present} {
            continue
        }
        if {$kit ni $present} {
            error "table: 0 results for $kit at [lindex $corners 0], expected one"
        }
        if {$mdl ni $present} {
            if {$kit in $matched} {
                continue
            }
            error "table: 0 results for $mdl at [lindex $corners 0], expected one"
        }
        lappend pairs $mdl $kit $words
        set item "`[dict get $loads $mdl cell]` against [named [dict get $loads $kit cell]]"
        if {$item ni $against} {
            lappend against $item
        }
    }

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
        "Every MDL cell is measured against the kit cell it replaces, in one chain bench on the netlists that `signoff extract` writes. The comparison is a study and gates nothing. This page holds [sentence $against]." \
        "" "## Method" "" \
        "Each chain has $stages loaded stages and an end stage, driven by an ideal source with $edge_ps ps edges (0 to 100%). Stages 1 to [expr {$middle - 1}] shape the edge, so that stage $middle, which is measured, sees real edges on its input. The rise and fall delays are those of stage $middle, from its input to its output at 50% of VDD. In a chain of identical stages the mean is half the pair delay from the input of stage $middle to the output of stage [expr {$middle + 1}], averaged over the two edges, as the MDL paper measures it. In a mixed chain stage [expr {$middle + 1}] is another cell, so there the mean is the average of the rise and fall of stage $middle alone." \
        "" "| chain | stages and loads |" "|---|---|"
    foreach load $present {
        lappend text "| [dict get $loads $load chain_text] | [dict get $loads $load stage_text] |"
    }
    lappend text "" \
        "Every net from a driver to inputs carries $wire_text fF of wire to ground on top of the wiring extracted inside the cells. Open drains get none. One `$bias` instance biases every MDL cell of a chain, side loads, receivers and their unit loads included, from a supply of its own, as a block shares one bias in a row region. Its current is not charged to any stage."

    set units {}
    foreach load $present {
        foreach unit [role_values $load unit] {
            if {$unit ni $units} {
                lappend units $unit
            }
        }
    }
    if {[llength $units]} {
        set unit_text [sentence [lmap unit $units {format `%s` $unit}]]
        set receiving {}
        foreach load $present {
            if {![llength [role_values $load unit]]} {
                continue
            }
            foreach cell [concat [role_values $load receiver] [role_values $load side_cell]] {
                if {$cell ni $receiving} {
                    lappend receiving $cell
                }
            }
        }
        set receiving_text [sentence [lmap cell $receiving {format `%s` $cell}]]
        set receivers_text "Every receiving and side-load $receiving_text in these chains lands its own drain on input A of one more $unit_text, whose drain is open, as the characterisation fixture holds its unit load. That is the state in which a block holds a receiver, because its drain drives a net of its own, and the state in which its Liberty capacitance is measured: the drain swings against the input, so the gate-drain charge counts twice. With its drain open the receiver's drain would stay low, and it would load the net less than it does in use. The net from its drain to the next input carries wire like any other."
        if {"kit_fo4" in $present} {
            append receivers_text " The side-load sg13g2_inv_1 at fan-out 4 keep their outputs open, because a CMOS output swings without a load."
        }
        lappend text "" "### Receivers" "" \
            "An MDL net carries exactly one injected receiver, and input A of `pn_inv1` is the library's unit receiver of an NMOS open drain. $receivers_text"
    }

    set sides {}
    if {"aoi_fo1" in $present} {
        lappend sides \
            "In the AOI chains one input switches and the others are held so that it alone switches Y. In `pn_aoi22` A switches with B high and C and D low. B has no driver and floats high on its own injector. C and D must be held low by a driver, here a 0 V source (one CMOS output would serve as well), and their injectors then draw current from the stage's own supply into that source. That current is part of the stage's static current and power, and it is given on its own below the power table." \
            "In sg13g2_a22oi_1 (ports Y A1 A2 B1 B2 VDD VSS, Y = !(A1&A2 | B1&B2)) A1 switches, A2 is tied to VDD, and B1 and B2 are held low by a 0 V source. We switch A1 because it gates the NMOS next to Y with the held-on A2 device below it, as A does in `pn_aoi22` with B. On the PMOS side A1 is in parallel with the off A2 device, in series with the B1 and B2 pair, which is on."
    }
    if {"oai_fo1" in $present} {
        lappend sides \
            "In `np_oai22` A switches with B and D low and C high, so that Y = !A. B and D have no driver and float low on their own injectors. C is tied to VDD, and its injector then draws one unit current from that supply in either input state. In the measured stage C is tied to the stage's own supply, so that current is part of the stage's static current and power, as is that of the inputs of a PN cell held low, and it is given on its own below the power table. The inputs tied high in the other setups' measured stages go to the stage's own supply too, where a kit cell draws only the gate leakage."
    }
    if {"kit_oai_fo1" in $present || "kit_o22ai_fo1" in $present} {
        lappend sides \
            "The kit has no sg13g2_o22ai_1, so `np_oai22` is measured against two references. sg13g2_o21ai_1 is the only OR-AND-invert cell of the kit. It is a single complex gate like `np_oai22`, with one OR pair where `np_oai22` has two. `bench_o22ai` builds the whole function of `np_oai22` from kit cells, two sg13g2_or2_1 into a sg13g2_nand2_1, so its delay runs through two cells and its area and leakage hold both OR pairs. It is a subcircuit that the bench writes into each deck, and no kit cell."
    }
    if {"kit_oai_fo1" in $present} {
        lappend sides \
            "In sg13g2_o21ai_1 (ports Y A1 A2 B1 VDD VSS, Y = !((A1|A2)&B1)) A2 switches, A1 is held low by a 0 V source, and B1 is tied to VDD. We switch A2 because it gates the PMOS next to Y with the held-on A1 device between it and VDD, as A does in `np_oai22` with B. A1 gates the PMOS at VDD, so its rise would have to charge the node between the two devices as well. On the NMOS side A1 and A2 are alike, in parallel below the B1 device, which is on."
    }
    if {"kit_o22ai_fo1" in $present} {
        lappend sides \
            "In `bench_o22ai` (ports A B C D Y VDD VSS) A switches, B and D are held low by a 0 V source, and C is tied to VDD. The cells are picked by the same rule. A enters its sg13g2_or2_1 (ports X A B VDD VSS) on pin B, which gates the PMOS next to the cell's inner NOR node with the held-on pin A device between it and VDD. That sg13g2_or2_1 drives pin A of the sg13g2_nand2_1 (ports Y A B VDD VSS), whose NMOS is next to Y with the held-on pin B device below it, and the sg13g2_or2_1 of C and D holds pin B high. All three cells of a stage are on the stage's supply. The nets between them carry the bench's wire, and the stage delay runs from A through the sg13g2_or2_1 and the sg13g2_nand2_1 to Y."
    }
    if {[llength $sides]} {
        lappend text "" "### Side inputs"
        foreach paragraph $sides {
            lappend text "" $paragraph
        }
    }
    if {"nn_mixed" in $present} {
        set receiver [lindex [role_values nn_mixed receiver] 0]
        lappend text "" "### The NN chain" "" \
            "Identical `nn_buf` stages cannot chain, because the open drains of `nn_buf` must land on exactly one PMOS-injected input (`pin`) and its own input A is NMOS-injected (`nin`). The chain therefore alternates sg13g2_inv_1 and `nn_buf`, with stage $middle an `nn_buf`. Every open-drain net (the outputs of stages 2, 4 and 6) carries exactly one injector, that of a receiving `$receiver` input, and the next sg13g2_inv_1 listens on the same net. Y1 of every `nn_buf` is open. The inputs of `nn_buf` carry their own NMOS injector and have one CMOS driver, which is legal." \
            "" \
            "The kit reference is the same chain with sg13g2_inv_1 in every `nn_buf` position. Stage $middle then has the same driver on its input and the same loads on its output in both chains: the input of the next sg13g2_inv_1, the receiving `$receiver` input with its injector, and the wire. There the injector helps the rise of the kit inverter and slows its fall, as it does for any CMOS output that drives an MDL input."
    }

    set pn {}
    foreach load $present {
        set cell [dict get $loads $load cell]
        if {![dict exists $loads $load kit] && "VBP" in [role_values $load bias] && $cell ni $pn} {
            lappend pn $cell
        }
    }
    set pn_text [expr {[llength $pn] ? " ([join [lmap cell $pn {format `%s` $cell}] {, }])" : ""}]
    lappend text "" "### Supply current" "" \
        "Stage $middle has a supply of its own, and the static current and the power are read there. In MDL the injector on an input belongs to the cell, so the supply of a PN cell$pn_text carries the current of its own injectors. That current charges the stage's input and, while the input is low, flows on through the previous stage's driver. The charge of the output net comes from the next stage's injector and is counted there. The supply of a kit cell carries the charge of its output net, side-load inputs included, and the leakage. The static current is read at the DC operating point with the input of stage $middle high and low."
    if {"nn_mixed" in $present} {
        lappend text "" \
            "`nn_buf` has no device on VDD. Its injector pulls its own input down, so the injector's current enters through the input, from the driver of stage [expr {$middle - 1}]. A 0 V source in series with the input of stage $middle reads it, and the bench adds it to the supply current of the stage for the static current and the power. Over whole periods the charge of the input cancels in that current, and the injector's current remains."
    }
    set np {}
    foreach load $present {
        set cell [dict get $loads $load cell]
        if {![dict exists $loads $load kit] && "VBN" in [role_values $load bias] \
                && ![llength [role_values $load cell]] && $cell ni $np} {
            lappend np $cell
        }
    }
    if {[llength $np]} {
        set np_text [join [lmap cell $np {format `%s` $cell}] {, }]
        lappend text "" \
            "In an NP chain the injector of a net draws its current through the PMOS drain that pulls the net up. The supply of an NP stage ($np_text) therefore carries the charge of its output net, as that of a kit cell does, and while Y is high also the current of the next stage's injector. The injector of its own input A is carried by the stage before. Along a chain of one cell each stage then carries the same current as if it were charged with its own injectors, and only the two input states trade places: with the input low, Y is high, and the stage carries the next injector besides its inputs tied high. For that reason the bench puts no 0 V source in series with the input of an NP stage driven by its own cell, because that would count one injector twice."
    }
    lappend text "" \
        "For the power the chain input toggles at a rate f, so that every stage makes one rise and one fall every 1/f. The power is VDD times the mean current of the stage $middle supply, averaged over whole periods [sentence $windows]. A run reaches full swing when the input and the output of stage $middle both come within $rail_pct% of VDD of each rail in that window. A run that does not is listed with its node ranges instead of a power figure. The power-delay product (PDP) is the $g GHz power times the mean delay. Few chains pass [ghz $activity] GHz pulses to the measured stage, so the power at [ghz $activity] GHz activity is worked out from the $g GHz run as well: the energy a cycle is the $g GHz power less the mean static power, over the period, and the power at a rate f is the static power plus f times that energy."

    lappend text "" "## Stage delay" "" $delays "" \
        "The ratios of the mean delays are these:" ""
    set head "| ratio |"
    set rule "|---|"
    foreach corner $corners {
        append head " $corner |"
        append rule "---|"
    }
    lappend text $head $rule
    foreach {mdl kit words} $pairs {
        set line "| $words |"
        foreach corner $corners {
            append line " [times [mean $rows $mdl $corner] [mean $rows $kit $corner]] |"
        }
        lappend text $line
    }

    lappend text "" "## Static current and power" "" $powers ""
    # the bias current is the same in every chain that has a bias
    set biased {}
    foreach load $present {
        if {![dict exists $loads $load kit]} {
            lappend biased $load
        }
    }
    if {"pn_all" in $biased} {
        set biased pn_all
    }
    set biases {}
    foreach row $rows {
        if {[dict get $row load] eq [lindex $biased 0]} {
            lappend biases "[si [need $row bias_a] A] at [dict get $row corner]"
        }
    }
    if {[llength $biases]} {
        lappend text "The `$bias` instance draws [sentence $biases] from its own supply for a whole chain."
    }
    foreach load $present {
        set levels [held_levels $load]
        if {[dict exists $loads $load kit] || ![llength $levels]} {
            continue
        }
        set shares {}
        foreach row $rows {
            if {[dict get $row load] eq $load} {
                lappend shares "[si [need $row held_a] A] at [dict get $row corner]"
            }
        }
        set how {}
        foreach {level words} {low "held low" high "tied high"} {
            if {$level in $levels} {
                lappend how $words
            }
        }
        set how [sentence $how]
        set whose [expr {[llength $levels] > 1 ? "injectors of the inputs $how take" : "injector of the input $how takes"}]
        lappend text "" "Of the static current of `[dict get $loads $load cell]` in either input state, the $whose [sentence $shares]."
    }

    set checks [activity_checks $rows]
    if {[llength $checks]} {
        lappend text "" "Where a [ghz $activity] GHz run does reach full swing, its power and the power at [ghz $activity] GHz activity compare as follows: [sentence $checks]."
    }

    lappend text "" "## Area" "" "| cell | size (um) | area (um2) | from |" "|---|---|---|---|"
    set built {}
    dict for {name size} $areas {
        if {[lindex $size 0] eq "parts"} {
            lappend text "| $name | [parts_text [lindex $size 1]] | [format %.2f [area $areas $name]] | the rows of its cells |"
            lappend built $name
        } else {
            lassign $size width height lef
            lappend text "| $name | $width by $height | [format %.2f [area $areas $name]] | $lef |"
        }
    }
    set area_text "The area of `$bias` is not included, because one instance serves a row region."
    if {"nn_mixed" in $present} {
        set receiver [lindex [role_values nn_mixed receiver] 0]
        set unit [lindex [role_values nn_mixed unit] 0]
        if {$unit eq ""} {
            append area_text " Nor is that of the receiving `$receiver` of the NN chain, which stands in for the next MDL stage."
        } else {
            append area_text " Nor are those of the receiving `$receiver` of the NN chain and the `$unit` on its drain, which stand in for the MDL stages that follow."
        }
    }
    foreach name $built {
        append area_text " The area of `$name` is the sum of those of its cells, as they would be placed side by side in a row."
    }
    lappend text "" $area_text

    lappend text "" "## Ratios" "" \
        "The other figures of each pair compare as follows, each the MDL stage over the kit stage. The static current is the mean of the two input states, and a power-delay product is only formed where both stages reach full swing at [ghz [lindex $rates 0]] GHz. These ratios are reported and gate nothing." "" \
        "| ratio | corner | static current | PDP at [ghz [lindex $rates 0]] GHz | PDP at [ghz $activity] GHz activity | area |" \
        "|---|---|---|---|---|---|"
    foreach {mdl kit words} $pairs {
        set area [times [area $areas [dict get $loads $mdl cell]] [area $areas [dict get $loads $kit cell]]]
        foreach corner $corners {
            set mine [row $rows $mdl $corner]
            set theirs [row $rows $kit $corner]
            lappend text "| $words | $corner | [times [need $mine static_mean_a] [need $theirs static_mean_a]] | [swung_ratio $mine $theirs pdp_fj] | [swung_ratio $mine $theirs activity_pdp_fj] | $area |"
        }
    }

    if {[llength $hand]} {
        set cell [dict get $loads pn_all cell]
        dict with hand {
            lappend text "" "## Hand figure for the rise" "" \
                "The rise of a PN node is the injector's current into the next input. The hand figure for the rise of stage $middle (`$cell`, every drain loaded, [lindex $corners 0]) is the charge Q that the node takes from its low level V_L to 50% of VDD over the mean injector current I on the same swing. Q comes from a separate run of the same node (the drain of stage $middle, the wire and the input of stage [expr {$middle + 1}], whose drains are loaded as in the chain), with the driver and the receiving injector both off and a source ramping the node from V_L to 50% over the measured rise delay. It therefore holds the gate and junction charge of the devices, the Miller charge of stage [expr {$middle + 1}] and the wire. The node capacitance is Q over that swing. The extracted wiring on the node is the sum of the capacitors on A and Y0 in the netlist of `$cell`. I is the mean current of an injector whose input is swept at DC from V_L to 50%." \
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
        }
    }
    lappend text "" "## Misses" ""
    if {![llength $hand] || [dict get $hand agrees]} {
        lappend text "None."
    } else {
        lappend text "- The hand figure for the rise is [format %.2f [dict get $hand ratio]] times the measured rise delay, outside the factor of [format %g $factor]. The bench stands, and the cause is not known."
    }

    lappend text "" "## Run" "" "| cell | devices in the extracted netlist |" "|---|---|"
    dict for {name list} $devices {
        lappend text "| $name | [join $list {, }] |"
    }
    lappend text ""
    set tree [expr {[llength $changes] ? "the working tree had uncommitted changes in [join $changes {, }]" : "the working tree was clean"}]
    lappend text "These figures were written by `$command` at commit $commit, and $tree. The netlists in $netlists come from `signoff extract` (`make compare` runs it before the bench). The simulator was $ngspice, one thread a run."
    return "[join $text \n]\n"
}

# The values of one role key over the roles of a setup, where given
proc snmdl::chain::role_values {load key} {
    variable loads
    set values {}
    foreach role [dict get $loads $load chain] {
        if {[dict exists $role $key] && [dict get $role $key] ne ""} {
            lappend values [dict get $role $key]
        }
    }
    return $values
}

# The levels at which a setup holds inputs, over all its roles
proc snmdl::chain::held_levels {load} {
    variable loads
    set levels {}
    foreach role [dict get $loads $load chain] {
        if {[dict exists $role held]} {
            lappend levels {*}[dict values [dict get $role held]]
        }
    }
    return $levels
}

# The setups that a ratio names, in the order of the table of setups
proc snmdl::chain::compared {} {
    variable loads
    variable ratios
    set named {}
    foreach {mdl kit words} $ratios {
        lappend named $mdl $kit
    }
    set list {}
    foreach load [dict keys $loads] {
        if {$load in $named} {
            lappend list $load
        }
    }
    return $list
}

# The sizes of the cells of setups, as the document takes them: MDL cells
# from the LEF files in lefs, kit cells from the kit's LEF, and composites
# as the list of their cells. Paths under root are shown relative to it.
proc snmdl::chain::cell_sizes {setups lefs root} {
    variable loads
    variable composites
    set kitlef [file join [snmdl::spice::pdk] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set areas [dict create]
    foreach load $setups {
        set cell [dict get $loads $load cell]
        set parts [list $cell]
        if {[dict exists $composites $cell]} {
            set parts [lmap {name part} [dict get $composites $cell parts] {dict get $part cell}]
        }
        foreach part $parts {
            set lef [expr {[dict exists $loads $load kit] ? $kitlef : [file join $lefs $part.lef]}]
            set shown [string map [list $root/ "" [file dirname [snmdl::spice::pdk]] {$PDK_ROOT}] $lef]
            if {![dict exists $areas $part]} {
                dict set areas $part [list {*}[size $lef $part] $shown]
            }
        }
        if {[dict exists $composites $cell] && ![dict exists $areas $cell]} {
            dict set areas $cell [list parts $parts]
        }
    }
    return $areas
}

# tclsh tcl/bench/chain.tcl NETLISTS RUN DOC ?-corners LIST? ?-setups LIST?
# ?-bias NAME? ?-lef FOLDER?
proc snmdl::chain::compare {netlists run doc args} {
    variable here
    variable loads
    variable composites
    set root [file dirname [file dirname $here]]
    set options [snmdl::spice::options \
        [dict create -corners {tt ss} -setups [compared] -bias inj_bias -lef lef] $args]
    set corners [dict get $options -corners]
    set setups [dict get $options -setups]
    set bias [dict get $options -bias]
    set lefs [file join $root [dict get $options -lef]]
    foreach corner $corners {
        snmdl::spice::corner $corner
    }
    foreach load $setups {
        if {![dict exists $loads $load]} {
            error "unknown load '$load', expected one of: [dict keys $loads]"
        }
    }

    # areas and ports first, so that a missing LEF or netlist stops the
    # run before the simulations
    set areas [cell_sizes $setups $lefs $root]
    set names {}
    foreach load $setups {
        set cell [dict get $loads $load cell]
        set chain [cells [dict create cell $cell bias $bias folder $netlists load $load]]
        foreach name [dict keys [dict get $chain ports]] {
            if {$name ni $names && ![dict exists $composites $name]} {
                lappend names $name
            }
        }
        if {[llength [dict get $chain biasnets]] && $bias ni $names} {
            lappend names $bias
        }
    }

    set rows {}
    set hand {}
    foreach corner $corners {
        foreach load $setups {
            set cell [dict get $loads $load cell]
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
    foreach name $names {
        dict set devices $name [devices [file join $netlists $name.spice] $name]
    }
    set info [dict create command $command commit $commit changes $changes netlists $netlists devices $devices \
        ngspice [expr {$ngspice eq "" ? "ngspice" : $ngspice}] bias $bias corners $corners]
    set text [document $info $rows $areas $hand]
    file mkdir [file dirname $doc]
    snmdl::spice::write $doc $text
    puts "chain: wrote $doc"
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tcl/bench/chain.tcl NETLISTS RUN DOC ?-corners LIST? ?-setups LIST? ?-bias NAME? ?-lef FOLDER?"
        exit 2
    }
    if {[catch {snmdl::chain::compare {*}$argv} message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
