# mdl_dc bench: the deck writer for the MDL rows, its runner and its reader

namespace eval snmdl::mdl_dc {
    variable here [file dirname [file normalize [info script]]]

    # Reference injector on the load stage's output while V_M is swept. It
    # is a plain device, so V_M stays put when the library's injector moves.
    variable reference_model sg13_lv_pmos
    variable reference_w 1.0u
    variable reference_l 0.25u

    # DC sweep step of the V_M input
    variable step 1m

    # A row a cell: inputs turns the weakest pull-down path on (pull-up
    # for P-type outputs) with levels 1 (vdd) and 0, each bias port goes
    # to the row's inj_bias net of the same name, and output kinds are n
    # (NMOS open drain) and p (PMOS open drain). The library's rows and
    # the unit load of each kind come from tcl/library.tcl; one drain of
    # the load stage gives V_M. Both load stages drive an NMOS open drain,
    # so the reference injector is a PMOS on VBP for either kind.
    variable output_kinds {nout n pout p}

    variable row_keys {ports inputs bias outputs}
    variable load_keys {cell ports input bias output}
    variable bias_nets {VBP VBN}
}

if {[info commands snmdl::spice::run] eq ""} {
    source [file join $snmdl::mdl_dc::here spice.tcl]
}
if {[info commands snmdl::library::views] eq ""} {
    source [file join [file dirname $snmdl::mdl_dc::here] library.tcl]
    snmdl::library::load
}

# Row and load table checks

proc snmdl::mdl_dc::keys {what entry wanted} {
    if {[catch {dict size $entry}]} {
        error "$what is not a dict of keys and values"
    }
    foreach key $wanted {
        if {![dict exists $entry $key]} {
            error "$what has no key '$key'"
        }
    }
    foreach key [dict keys $entry] {
        if {$key ni $wanted} {
            error "$what has an unknown key '$key', expected: $wanted"
        }
    }
}

proc snmdl::mdl_dc::check_bias {what ports bias} {
    variable bias_nets
    foreach port $bias {
        if {$port ni $bias_nets} {
            error "$what: bias port '$port' is none of $bias_nets"
        }
        if {$port ni $ports} {
            error "$what: bias port $port is not a port of the cell"
        }
    }
}

# The output kind of a row, after checking that every port has one role
proc snmdl::mdl_dc::check_row {name row} {
    variable row_keys
    variable output_kinds
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "row '$name': a row is named by its cell, in lower case"
    }
    keys "row $name" $row $row_keys
    set ports [dict get $row ports]
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "row $name: a port is listed twice in '$ports'"
    }
    foreach supply {VDD VSS} {
        if {$supply ni $ports} {
            error "row $name: no $supply port"
        }
    }
    check_bias "row $name" $ports [dict get $row bias]

    set outputs [dict get $row outputs]
    if {[catch {dict size $outputs}] || [dict size $outputs] == 0} {
        error "row $name: outputs must be pairs of port and kind"
    }
    set kinds {}
    dict for {port kind} $outputs {
        if {$kind ni [dict values $output_kinds]} {
            error "row $name: output $port has an unknown kind '$kind', expected one of: [dict values $output_kinds]"
        }
        if {$port ni $ports} {
            error "row $name: output $port is not a port of the cell"
        }
        lappend kinds $kind
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] > 1} {
        error "row $name: outputs of both kinds ($kinds) in one row"
    }

    set inputs [dict get $row inputs]
    if {[catch {dict size $inputs}]} {
        error "row $name: inputs must be pairs of port and level"
    }
    dict for {port level} $inputs {
        if {$port ni $ports} {
            error "row $name: input $port is not a port of the cell"
        }
        if {$level ni {0 1}} {
            error "row $name: input $port has level '$level', expected 0 or 1"
        }
    }

    set roles [concat VDD VSS [dict get $row bias] [dict keys $inputs] [dict keys $outputs]]
    foreach port $ports {
        set count [llength [lsearch -all -exact $roles $port]]
        if {$count == 0} {
            error "row $name: port $port is neither a supply, a bias, an input nor an output"
        }
        if {$count > 1} {
            error "row $name: port $port has more than one role"
        }
    }
    return [lindex $kinds 0]
}

# The unit load of an output kind: the receiving input of the library
# cell that the output lands on, and that cell's first open drain
proc snmdl::mdl_dc::load {kind} {
    variable output_kinds
    variable load_keys
    set library_kind [lindex [dict keys [dict filter $output_kinds value $kind]] 0]
    lassign [dict get $snmdl::library::receivers $library_kind] cell input
    set views [snmdl::library::views $cell]
    set load [dict create cell $cell ports [dict keys [dict get $views ports]] input $input \
        bias [snmdl::library::ports $views bias] \
        output [lindex [snmdl::library::ports $views {nout pout}] 0]]
    keys "load $kind" $load $load_keys
    set ports [dict get $load ports]
    foreach port [list [dict get $load input] [dict get $load output] VDD VSS] {
        if {$port ni $ports} {
            error "load $kind: $port is not a port of [dict get $load cell]"
        }
    }
    check_bias "load $kind" $ports [dict get $load bias]
    return $load
}

# Deck text

# One instance line. nets maps ports to nets; any other port is left open
# on a net of its own, named prefix_port.
proc snmdl::mdl_dc::instance {name cell ports nets prefix} {
    set line [list x$name]
    foreach port $ports {
        if {[dict exists $nets $port]} {
            lappend line [dict get $nets $port]
        } else {
            lappend line ${prefix}_[string tolower $port]
        }
    }
    lappend line $cell
    return [join $line]
}

# Nets of the row's own bias for the given bias ports
proc snmdl::mdl_dc::bias_nets {row ports} {
    set nets {}
    foreach port $ports {
        dict set nets $port ${row}_[string tolower $port]
    }
    return $nets
}

proc snmdl::mdl_dc::netlist {name row kind} {
    variable reference_model
    variable reference_w
    variable reference_l
    set load [load $kind]
    set lines {}

    set levels {}
    dict for {port level} [dict get $row inputs] {
        lappend levels "$port [expr {$level ? "high" : "low"}]"
    }
    set article [expr {[string match {[aeinou]*} [dict get $load cell]] ? "an" : "a"}]
    lappend lines "* $name, [join $levels {, }], every output on $article [dict get $load cell] input"
    lappend lines "x${name}_bias ${name}_vbp ${name}_vbn vddf 0 inj_bias"
    dict for {port level} [dict get $row inputs] {
        set net ${name}_[string tolower $port]
        lappend lines "v$net $net 0 [expr {$level ? "{vdd}" : 0}]"
    }
    set nets [bias_nets $name [dict get $row bias]]
    dict set nets VDD vdd
    dict set nets VSS 0
    foreach port [dict keys [dict get $row inputs]] {
        dict set nets $port ${name}_[string tolower $port]
    }
    foreach port [dict keys [dict get $row outputs]] {
        dict set nets $port ${name}_[string tolower $port]
    }
    lappend lines [instance $name $name [dict get $row ports] $nets $name]

    # Each output reaches its load through a 0 V source that reads its
    # current. N-type outputs sink it, P-type outputs source it.
    foreach port [dict keys [dict get $row outputs]] {
        set output ${name}_[string tolower $port]
        if {$kind eq "n"} {
            lappend lines "v$output ${output}_load $output 0"
        } else {
            lappend lines "v$output $output ${output}_load 0"
        }
        set load_nets [bias_nets $name [dict get $load bias]]
        dict set load_nets [dict get $load input] ${output}_load
        dict set load_nets VDD vddf
        dict set load_nets VSS 0
        lappend lines [instance ${output}_load [dict get $load cell] \
            [dict get $load ports] $load_nets ${output}_load]
    }

    lappend lines "" "* $name load stage threshold, its output on the reference injector"
    set vm_nets [bias_nets $name [dict get $load bias]]
    dict set vm_nets [dict get $load input] vm_in
    dict set vm_nets [dict get $load output] ${name}_vm_out
    dict set vm_nets VDD vddf
    dict set vm_nets VSS 0
    lappend lines [instance ${name}_vm [dict get $load cell] [dict get $load ports] \
        $vm_nets ${name}_vm]
    lappend lines "x${name}_vm_ref ${name}_vm_out ${name}_vbp vddf vddf $reference_model\
        w=$reference_w l=$reference_l"
    return [join $lines \n]
}

# Control lines of a row at the operating point: output levels, the worst
# one, rail gap and I_on
proc snmdl::mdl_dc::levels {name row kind} {
    set outputs {}
    foreach port [dict keys [dict get $row outputs]] {
        lappend outputs $port ${name}_[string tolower $port]
    }
    if {$kind eq "n"} {
        set level ${name}_vl_mv
        set worse >
        set gap "$level / supply / 10"
    } else {
        set level ${name}_vh_mv
        set worse <
        set gap "(supply * 1000 - $level) / supply / 10"
    }

    set lines [list "* $name levels"]
    set text {}
    set currents {}
    foreach {port output} $outputs {
        lappend lines "let ${output}_mv = v($output) * 1000"
        lappend text "$port \$&${output}_mv"
        lappend currents i(v$output)
    }
    lappend lines "echo \"$name output levels in mV: [join $text]\""
    set first [lindex $outputs 1]
    lappend lines "let $level = ${first}_mv"
    foreach {port output} [lrange $outputs 2 end] {
        lappend lines "if ${output}_mv $worse $level" "  let $level = ${output}_mv" end
    }
    lappend lines "let ${name}_rail_gap_pct = $gap"
    lappend lines "let ${name}_ion_ua = ([join $currents { + }]) * 1e6"
    foreach figure [list $level ${name}_rail_gap_pct ${name}_ion_ua] {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines "set $level = \"\$&$level\""
    return [join $lines \n]
}

# Control lines of a row on the V_M sweep: the guards, V_M and the margin.
# A load stage whose output never falls below half the supply still meets
# V_out = V_in near the top of the sweep, which would give a large margin.
# That and a curve that never crosses end the run with an error instead.
proc snmdl::mdl_dc::threshold {name kind} {
    set out v(${name}_vm_out)
    set lines [list "* $name load stage threshold"]
    lappend lines "if vecmin($out) ge \$supply / 2"
    lappend lines "  echo \"error: the $name load stage never pulls its output below half the supply\""
    lappend lines "  quit 1" end
    lappend lines "let ${name}_vm_gap = $out - v(vm_in)"
    lappend lines "if ${name}_vm_gap\[0\] le 0 | ${name}_vm_gap\[last\] ge 0"
    lappend lines "  echo \"error: the transfer curve of the $name load stage does not cross V_out = V_in\""
    lappend lines "  quit 1" end
    lappend lines "meas dc ${name}_vm_v when $out=v(vm_in) cross=1"
    lappend lines "let ${name}_vm_mv = ${name}_vm_v * 1000"
    if {$kind eq "n"} {
        lappend lines "let ${name}_margin_mv = ${name}_vm_mv - \$${name}_vl_mv"
    } else {
        lappend lines "let ${name}_margin_mv = \$${name}_vh_mv - ${name}_vm_mv"
    }
    foreach figure [list ${name}_vm_mv ${name}_margin_mv] {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    return [join $lines \n]
}

# The rows of the library cells with open drains
proc snmdl::mdl_dc::library_rows {} {
    variable output_kinds
    set rows [dict create]
    foreach name [snmdl::library::names] {
        set views [snmdl::library::views $name]
        set outputs [dict create]
        foreach port [snmdl::library::ports $views {nout pout}] {
            dict set outputs $port [dict get $output_kinds [dict get $views ports $port]]
        }
        if {[dict size $outputs]} {
            dict set rows $name [dict create ports [dict keys [dict get $views ports]] \
                inputs [dict get $views weakest] bias [snmdl::library::ports $views bias] \
                outputs $outputs]
        }
    }
    return $rows
}

# The library rows of the named cells only
proc snmdl::mdl_dc::rows {cells} {
    set all [library_rows]
    set rows [dict create]
    foreach cell $cells {
        if {![dict exists $all $cell]} {
            error "no mdl_dc row for '$cell', expected one of: [dict keys $all]"
        }
        dict set rows $cell [dict get $all $cell]
    }
    return $rows
}

# Deck text for a row table, default the library rows. Its first line is
# the title.
proc snmdl::mdl_dc::deck {{rows ""}} {
    variable step
    if {$rows eq ""} {
        set rows [library_rows]
    }
    if {[catch {dict size $rows}] || [dict size $rows] == 0} {
        error "the row table must be pairs of cell name and row"
    }
    set kinds [dict create]
    dict for {name row} $rows {
        dict set kinds $name [check_row $name $row]
    }

    set lines [list "* mdl_dc: worst MDL output levels against the load threshold, written by tcl/bench/mdl_dc.tcl"]
    lappend lines "" "vdd vdd 0 {vdd}"
    lappend lines "" "* bias and loads from a supply of their own, as in the fixture"
    lappend lines "vfx vddf 0 {vdd}"
    lappend lines "" "* one swept input for the threshold stage of every row"
    lappend lines "vsweep vm_in 0 0"
    dict for {name row} $rows {
        lappend lines "" [netlist $name $row [dict get $kinds $name]]
    }

    lappend lines "" ".control" "set num_threads=1"
    lappend lines "" "op" "let supply = v(vdd)" "set supply = \"\$&supply\""
    dict for {name row} $rows {
        lappend lines "" [levels $name $row [dict get $kinds $name]]
    }
    lappend lines "" "* load stage thresholds" "dc vsweep 0 \$supply $step"
    lappend lines "let last = length(v(vm_in)) - 1"
    dict for {name row} $rows {
        lappend lines "" [threshold $name [dict get $kinds $name]]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Figure names of each row
proc snmdl::mdl_dc::names {rows} {
    set names [dict create]
    dict for {name row} $rows {
        set level [expr {[check_row $name $row] eq "n" ? "vl_mv" : "vh_mv"}]
        dict set names $name [list margin_mv rail_gap_pct ion_ua $level vm_mv]
    }
    return $names
}

# The figures that a run printed, as a dict CELL -> {margin_mv ..
# rail_gap_pct .. ion_ua .. vl_mv (vh_mv for P-type rows) .. vm_mv ..}.
# A figure that is missing, printed twice or not a number is an error.
proc snmdl::mdl_dc::figures {out {rows ""}} {
    if {$rows eq ""} {
        set rows [library_rows]
    }
    set names [names $rows]
    set wanted {}
    dict for {name keys} $names {
        foreach key $keys {
            lappend wanted ${name}_$key
        }
    }
    set found [snmdl::spice::figures $out $wanted]
    set result [dict create]
    dict for {name keys} $names {
        foreach key $keys {
            dict set result $name $key [dict get $found ${name}_$key]
        }
    }
    return $result
}

# Run the deck in folder at a corner on the given netlist files, with a
# mismatch seed if one is given, and return its figures.
proc snmdl::mdl_dc::run {folder corner netlists {seed ""} {rows ""}} {
    if {$rows eq ""} {
        set rows [library_rows]
    }
    set text [snmdl::spice::with_models [deck $rows] $corner $netlists $seed]
    return [figures [snmdl::spice::run $folder $text] $rows]
}

# tclsh tcl/bench/mdl_dc.tcl FILE writes the deck of the library rows
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/bench/mdl_dc.tcl FILE"
        exit 2
    }
    snmdl::spice::write [lindex $argv 0] [snmdl::mdl_dc::deck]
}
