# snmdl::char: Liberty figures of one cell at one corner, from ngspice on
# the netlist that signoff extract writes

source [file join [file dirname [file dirname [file normalize [info script]]]] bench spice.tcl]
source [file join [file dirname [file normalize [info script]]] pool.tcl]
source [file join [file dirname [file normalize [info script]]] decks.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] reader.tcl]

namespace eval snmdl::char {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # the kit's thresholds, as shares of the supply
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # input slews (20% to 80%) in s; loads run from the receiver's capacitance up to this
    variable slews {10e-12 30e-12 80e-12 200e-12 500e-12}
    variable heaviest 20e-15
    variable grid_size 5
}

source [file join $snmdl::char::root tcl library.tcl]
snmdl::library::load

# Descriptions of the library cells from their views: the characterised
# cells (those with open drains) and the cells that have no arcs, which
# Liberty gives with their pins, area and static power. Bias pins hold
# their injectors off while an input's capacitance is measured. receiver
# names the cell and pin of the unit load on the outputs, which the
# fixture holds. supplies gives the level of each power and ground port.
proc snmdl::char::descriptions {} {
    set cells [dict create]
    set placed [dict create]
    foreach name [snmdl::library::names] {
        set views [snmdl::library::views $name]
        set outputs [snmdl::library::ports $views {nout pout}]
        set supplies [dict create {*}[concat {*}[lmap port [snmdl::library::ports $views power] {list $port vdd}] \
            {*}[lmap port [snmdl::library::ports $views ground] {list $port 0}]]]
        if {$outputs eq ""} {
            dict set placed $name [dict create outputs [snmdl::library::ports $views bias_out] supplies $supplies]
            continue
        }
        set bias [dict create]
        foreach port [snmdl::library::ports $views bias] {
            switch -- $port {
                VBP {dict set bias VBP vdd}
                VBN {dict set bias VBN 0}
                default {error "$name: no off level for the bias port $port"}
            }
        }
        set kinds [lsort -unique [lmap port $outputs {dict get $views ports $port}]]
        if {[llength $kinds] != 1} {
            error "$name: open drains of both kinds ($kinds)"
        }
        dict set cells $name [dict create \
            inputs [snmdl::library::ports $views {pin nin}] \
            outputs $outputs \
            functions [dict get $views functions] \
            bias $bias \
            supplies $supplies \
            kind $kinds \
            receiver [dict get $snmdl::library::receivers $kinds]]
    }
    return [list $cells $placed]
}

namespace eval snmdl::char {
    lassign [descriptions] cells placed
}

# Usage: snmdl::char CELL -corner C ?-workers N? ?-extracted DIR? ?-out DIR?
# ?-config TOML?. Writes OUT/CORNER/CELL.dict and returns its path.
proc snmdl::char {cell args} {
    set options [snmdl::spice::options [dict create -corner "" -workers 2 -extracted build/extracted \
        -out build/char -config signoff/snmdl.toml] $args]
    if {[dict get $options -corner] eq ""} {
        error "snmdl::char $cell needs -corner"
    }
    dict with options {}
    return [char::run [list $cell] [list ${-corner}] ${-workers} ${-extracted} ${-out} ${-config}]
}

# Characterise cells at corners in one pool of workers; returns the paths
# of the result files, OUT/CORNER/CELL.dict
proc snmdl::char::run {cells corners workers extracted out config} {
    set plans [dict create]
    foreach corner $corners {
        snmdl::spice::corner $corner
        foreach cell $cells {
            dict set plans [list $cell $corner] [plan $cell $corner $extracted [fixture $config $cell]]
        }
    }

    # capacitance of the inputs
    set results [dict create]
    dict for {key decks} [round $plans [list single inputs inputs_deck] $out $workers] {
        dict set results $key capacitance [read_inputs [dict get $plans $key] [dict get $decks inputs]]
    }

    # The load index starts at the receiver's capacitance, which the
    # fixture already holds
    dict for {key plan} $plans {
        lassign $key cell corner
        lassign [dict get $plan description receiver] receiver pin
        if {[dict exists $results [list $receiver $corner]]} {
            set farads [dict get $results [list $receiver $corner] capacitance $pin]
        } else {
            set other [read_result [file join $out $corner $receiver.dict]]
            if {[dict get $other corner] ne $corner || abs([dict get $other vdd] - [dict get $plan vdd]) > 1e-9} {
                error "$receiver's result in [file join $out $corner] is not of corner $corner"
            }
            set farads [dict get $other capacitance $pin]
        }
        dict set results $key receiver_capacitance $farads
        dict set plan shift $farads
        dict set plan loads [loads $farads]
        dict set plans $key $plan
    }

    # leakage, and side states where an arc has a choice
    dict for {key decks} [round $plans [list single states states_deck] $out $workers] {
        set figures [dict get $decks states]
        dict set results $key leakage [read_states [dict get $plans $key] $figures]
        dict set results $key chosen [choose [dict get $plans $key] $figures]
    }

    # the grid, in the slowest side state of each arc
    set paths {}
    set grids [round $plans [list grid_decks $results] $out $workers]
    dict for {key plan} $plans {
        lassign $key cell corner
        set tables [dict create]
        set k 0
        foreach group [grid_groups $plan [dict get $results $key chosen]] {
            lassign $group pin state switching
            dict set tables [list $pin $state] \
                [read_grid $plan [dict get $grids $key grid_$k] $switching]
            incr k
        }
        set result [assemble $plan [dict get $results $key] $tables]
        set path [file join $out $corner $cell.dict]
        snmdl::spice::write $path $result\n
        lappend paths $path
    }
    return $paths
}

# The static power of cells without arcs at corners, one operating point
# each with the leakage terms of the characterised cells (states_deck):
# the cell alone on its supplies, its outputs open, as in a block its
# bias outputs land only on gates. Writes OUT/CORNER/CELL.dict with the
# power in W and returns the paths.
proc snmdl::char::static_power {cells corners workers extracted out} {
    variable placed
    set plans [dict create]
    foreach corner $corners {
        snmdl::spice::corner $corner
        foreach cell $cells {
            if {![dict exists $placed $cell]} {
                error "$cell is not a cell without arcs; those are: [dict keys $placed]"
            }
            dict set plans [list $cell $corner] [placed_plan $cell $corner $extracted]
        }
    }
    set paths {}
    dict for {key decks} [round $plans [list single states states_deck] $out $workers] {
        lassign $key cell corner
        set plan [dict get $plans $key]
        set states [read_states $plan [dict get $decks states]]
        if {[llength $states] != 1} {
            error "$cell has [llength $states] input states, a cell without arcs has one"
        }
        set path [file join $out $corner $cell.dict]
        snmdl::spice::write $path [dict create cell $cell corner $corner vdd [dict get $plan vdd] \
            temp [dict get [snmdl::spice::corner $corner] temp] leakage [lindex $states 0 1]]\n
        lappend paths $path
    }
    return $paths
}

# A plan for a cell without arcs: no inputs, no outputs to load, no fixture
proc snmdl::char::placed_plan {cell corner extracted} {
    variable placed
    set supplies [dict get $placed $cell supplies]
    set netlist [file join $extracted $cell.spice]
    set ports [snmdl::spice::ports $netlist $cell]
    foreach port [dict keys $supplies] {
        if {$port ni $ports} {
            error "$netlist: $cell has no port $port"
        }
    }
    set description [dict create inputs {} outputs {} functions {} bias {} supplies $supplies]
    return [dict create cell $cell corner $corner vdd [dict get [snmdl::spice::corner $corner] vdd] \
        ports $ports netlists [list $netlist] fixture "" description $description \
        shift 0.0 loads {} slews $snmdl::char::slews]
}

# The result of static_power for one cell at one corner
proc snmdl::char::read_placed {path} {
    set result [read_dict $path {cell corner vdd temp leakage} "no static power result"]
    if {![string is double -strict [dict get $result leakage]]} {
        error "$path: the static power is not a number: '[dict get $result leakage]'"
    }
    return $result
}

# The decks of every plan in one pool. writer, a command prefix, gives a
# plan's decks as a list of {tag deck names}; each deck runs in
# OUT/CORNER/CELL/TAG. Returns the figures by plan key and tag.
proc snmdl::char::round {plans writer out workers} {
    set jobs {}
    set expected [dict create]
    dict for {key plan} $plans {
        lassign $key cell corner
        foreach entry [{*}$writer $plan] {
            lassign $entry tag deck names
            dict set expected [list $key $tag] $names
            lappend jobs [list [list $key $tag] [file join $out $corner $cell $tag] $deck]
        }
    }
    set printed [pool $jobs $workers]
    set found [dict create]
    dict for {name names} $expected {
        lassign $name key tag
        dict set found $key $tag [figures [dict get $printed $name] $names]
    }
    return $found
}

# One deck of a writer that gives {deck names}, under tag
proc snmdl::char::single {tag writer plan} {
    return [list [list $tag {*}[$writer $plan]]]
}

# The pin, side state and switching outputs of each grid deck of a plan
proc snmdl::char::grid_groups {plan chosen} {
    set groups [dict create]
    dict for {arc state} $chosen {
        dict set groups [list [lindex $arc 0] $state] 1
    }
    set found {}
    foreach group [dict keys $groups] {
        lassign $group pin state
        lappend found [list $pin $state [switching [dict get $plan description] $pin $state]]
    }
    return $found
}

# One grid deck for each pin and side state that some arc takes
proc snmdl::char::grid_decks {results plan} {
    set key [list [dict get $plan cell] [dict get $plan corner]]
    set decks {}
    set k 0
    foreach group [grid_groups $plan [dict get $results $key chosen]] {
        lassign $group pin state switching
        lassign [grid_deck $plan $pin $state $switching] deck names
        lappend decks [list grid_$k $deck $names]
        incr k
    }
    return $decks
}

# Outputs that pin moves in a side state, with their senses
proc snmdl::char::switching {description pin state} {
    set found {}
    foreach output [dict get $description outputs] {
        foreach entry [side_states $description $pin $output] {
            if {[lindex $entry 0] eq $state} {
                lappend found $output [lindex $entry 1]
            }
        }
    }
    return $found
}

proc snmdl::char::read_result {path} {
    return [read_dict $path {cell corner vdd temp slews loads capacitance leakage arcs} \
        "no characterisation result"]
}

# A result file of snmdl::char: a dict that holds at least keys. missing
# says what is missing where there is no file.
proc snmdl::char::read_dict {path keys missing} {
    if {![file readable $path]} {
        error "$missing $path"
    }
    set result [string trim [snmdl::spice::slurp $path]]
    if {[catch {dict size $result}]} {
        error "$path is not a result of snmdl::char"
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$path has no $key"
        }
    }
    return $result
}

# The result of one cell at one corner
proc snmdl::char::assemble {plan measured tables} {
    set corner [dict get $plan corner]
    set description [dict get $plan description]
    set arcs {}
    foreach pin [dict get $description inputs] {
        foreach output [dict get $description outputs] {
            set entry [dict create related $pin pin $output]
            foreach dir {rise fall} {
                set arc [list $pin $output $dir]
                if {![dict exists $measured chosen $arc]} {
                    continue
                }
                set state [dict get $measured chosen $arc]
                set group [list $pin $state]
                lassign [dict get $tables $group [list $output $dir]] delay slew energy
                set sense [lindex [dict get [switching $description $pin $state] $output] 0]
                dict set entry sense $sense
                dict set entry $dir [dict create state [when $state] delay $delay slew $slew energy $energy]
            }
            if {[dict exists $entry sense]} {
                lappend arcs $entry
            }
        }
    }
    return [dict create cell [dict get $plan cell] corner $corner \
        vdd [dict get $plan vdd] temp [dict get [snmdl::spice::corner $corner] temp] \
        slews [dict get $plan slews] loads [dict get $plan loads] \
        receiver_capacitance [dict get $measured receiver_capacitance] \
        capacitance [dict get $measured capacitance] \
        leakage [dict get $measured leakage] arcs $arcs]
}

proc snmdl::char::describe {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "snmdl::char has no description of cell '$cell'; it knows: [dict keys $cells]"
    }
    return [dict get $cells $cell]
}

# The fixture lines of a cell, read from the [[cell]] entry of the
# sign-off configuration so that both simulate the same circuit
proc snmdl::char::fixture {config cell} {
    set text [snmdl::spice::slurp $config]
    set found {}
    foreach block [regexp -all -inline -indices {\[\[[a-z]+\]\]} $text] {
        lappend found [lindex $block 0]
    }
    lappend found [string length $text]
    set fixtures {}
    for {set i 0} {$i < [llength $found] - 1} {incr i} {
        set part [string range $text [lindex $found $i] [expr {[lindex $found $i+1] - 1}]]
        if {![string match {\[\[cell\]\]*} $part]} {
            continue
        }
        if {![regexp -line {^name = "([^"]+)"} $part -> name] || $name ne $cell} {
            continue
        }
        if {![regexp {\nfixture = """\n?(.*?)"""} $part -> lines]} {
            error "$config: the \[\[cell\]\] entry of $cell has no fixture"
        }
        lappend fixtures [string trim $lines]
    }
    if {[llength $fixtures] != 1} {
        error "$config: expected one \[\[cell\]\] entry with a fixture for $cell, found [llength $fixtures]"
    }
    return [lindex $fixtures 0]
}

# The fixture holds the receiver itself. A negative capacitor there would
# leave an output with less than nothing under signoff's lighter loads, so
# the shift by the receiver's capacitance is made here instead.
proc snmdl::char::no_negative {fixture} {
    foreach line [split $fixture \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] >= 4
                && [value [lindex $words 3]] < 0} {
            error "the fixture holds a negative capacitor: [string trim $line]"
        }
    }
}

# A SPICE number with its scale letters, as a double
proc snmdl::char::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number scale]} {
        error "'$text' is not a SPICE number"
    }
    set scale [string tolower $scale]
    return [expr {$number * ($scale eq "" ? 1.0 : [dict get $scales $scale])}]
}

# Load index from the receiver's capacitance up to the heaviest load,
# geometric, on 1e-18 F
proc snmdl::char::loads {lightest} {
    variable heaviest
    variable grid_size
    if {$lightest <= 0} {
        error "the lightest load must be above zero, not $lightest"
    }
    if {$lightest >= $heaviest / 2} {
        error "the lightest load [format %.3g $lightest] F leaves no room below [format %.3g $heaviest] F"
    }
    set loads {}
    for {set k 0} {$k < $grid_size} {incr k} {
        set farads [expr {$lightest * pow($heaviest / $lightest, double($k) / ($grid_size - 1))}]
        lappend loads [expr {$k == 0 ? $lightest : round($farads / 1e-18) * 1e-18}]
    }
    return $loads
}

# Boolean function in Liberty's notation, evaluated for a dict of pin values
proc snmdl::char::evaluate {function values} {
    set text $function
    if {[regexp {[^A-Za-z0-9_!&|^*+() ]} $text]} {
        error "function '$function' holds a character snmdl::char does not read"
    }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "function '$function' names $name, which has no value"
        }
    }
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {$v(&)}]
    set expression [string map {& && | || * && + ||} $expression]
    dict for {name bit} $values {
        set v($name) $bit
    }
    if {[catch {expr [subst -nocommands -nobackslashes $expression]} result]} {
        error "function '$function' cannot be read: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Side states (dicts of the other inputs) in which pin moves output, each
# with its sense
proc snmdl::char::side_states {description pin output} {
    set inputs [dict get $description inputs]
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set function [dict get [dict get $description functions] $output]
    set states {}
    foreach state [levels $others] {
        set low [evaluate $function [dict merge $state [dict create $pin 0]]]
        set high [evaluate $function [dict merge $state [dict create $pin 1]]]
        if {$low != $high} {
            lappend states [list $state [expr {$high ? "positive_unate" : "negative_unate"}]]
        }
    }
    return $states
}

# The slowest of several side states: a list of {state delay}, at least one
proc snmdl::char::slowest {measured} {
    if {![llength $measured]} {
        error "no side state was measured"
    }
    foreach entry $measured {
        if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 1]]} {
            error "a side state's delay is not a number: '$entry'"
        }
    }
    set best [lindex $measured 0]
    foreach entry [lrange $measured 1 end] {
        if {[lindex $entry 1] > [lindex $best 1]} {
            set best $entry
        }
    }
    return [lindex $best 0]
}
