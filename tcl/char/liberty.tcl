# Liberty from the results of snmdl::char, with the kit's units and thresholds

namespace eval snmdl::char {}

# Write the library of one corner from result files (OUT/CORNER/CELL.dict)
# and the LEF of every cell (its area). Every cell without arcs needs its
# static power result as well.
proc snmdl::char::liberty {corner results lef_dir path} {
    variable placed
    set c [snmdl::spice::corner $corner]
    set name snmdl_$corner
    set cells [dict create]
    set statics [dict create]
    foreach file $results {
        if {[dict exists $placed [file rootname [file tail $file]]]} {
            set result [read_placed $file]
        } else {
            set result [read_result $file]
        }
        if {[dict get $result corner] ne $corner} {
            error "$file is of corner [dict get $result corner], not $corner"
        }
        if {abs([dict get $result vdd] - [dict get $c vdd]) > 1e-9} {
            error "$file was run at [dict get $result vdd] V, the corner is at [dict get $c vdd] V"
        }
        if {[dict exists $placed [dict get $result cell]]} {
            dict set statics [dict get $result cell] $result
        } else {
            dict set cells [dict get $result cell] $result
        }
    }
    foreach cell [dict keys $placed] {
        if {![dict exists $statics $cell]} {
            error "no static power result of $cell at $corner"
        }
    }
    set lines {}
    lappend lines "/* Written by snmdl::char (tcl/char/liberty.tcl, make char) from the netlists of signoff extract */"
    lappend lines "library ($name) \{"
    lappend lines {  technology (cmos);}
    lappend lines {  delay_model : table_lookup;}
    lappend lines {  capacitive_load_unit (1,pf);}
    lappend lines {  current_unit : "1uA";}
    lappend lines {  leakage_power_unit : "1pW";}
    lappend lines {  pulling_resistance_unit : "1kohm";}
    lappend lines {  time_unit : "1ns";}
    lappend lines {  voltage_unit : "1V";}
    foreach edge {rise fall} {
        lappend lines [format "  input_threshold_pct_%s : %g;" $edge [expr {100 * $snmdl::char::delay_share}]]
        lappend lines [format "  output_threshold_pct_%s : %g;" $edge [expr {100 * $snmdl::char::delay_share}]]
        lappend lines [format "  slew_lower_threshold_pct_%s : %g;" $edge [expr {100 * $snmdl::char::slew_low}]]
        lappend lines [format "  slew_upper_threshold_pct_%s : %g;" $edge [expr {100 * $snmdl::char::slew_high}]]
    }
    lappend lines {  slew_derate_from_library : 1;}
    lappend lines {  default_cell_leakage_power : 0;}
    lappend lines {  default_fanout_load : 1;}
    lappend lines {  default_input_pin_cap : 0;}
    lappend lines {  default_output_pin_cap : 0;}
    lappend lines {  default_inout_pin_cap : 0;}
    lappend lines {  nom_process : 1;}
    lappend lines "  nom_temperature : [dict get $c temp];"
    lappend lines "  nom_voltage : [dict get $c vdd];"
    lappend lines "  operating_conditions ($name) \{"
    lappend lines {    process : 1;}
    lappend lines "    temperature : [dict get $c temp];"
    lappend lines "    voltage : [dict get $c vdd];"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $name;"
    dict for {cell result} $cells {
        foreach {group name slew} [list lu_table_template delay_$cell input_net_transition \
                power_lut_template energy_$cell input_transition_time] {
            lappend lines "  $group ($name) \{"
            lappend lines "    variable_1 : $slew;"
            lappend lines {    variable_2 : total_output_net_capacitance;}
            lappend lines "    index_1 (\"[seconds [dict get $result slews]]\");"
            lappend lines "    index_2 (\"[farads [dict get $result loads]]\");"
            lappend lines "  \}"
        }
    }
    foreach cell [lsort [concat [dict keys $cells] [dict keys $placed]]] {
        set area [lef_area [file join $lef_dir $cell.lef] $cell]
        if {[dict exists $cells $cell]} {
            lappend lines {*}[cell_group $cell [dict get $cells $cell] $area]
        } else {
            lappend lines {*}[placed_group $cell [dict get $placed $cell] [dict get $statics $cell] $area]
        }
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    snmdl::spice::write $path [join $lines \n]\n
    return $path
}

# Area of a macro from its LEF SIZE, in um2
proc snmdl::char::lef_area {path cell} {
    if {![file readable $path]} {
        error "no LEF $path"
    }
    set text [snmdl::spice::slurp $path]
    if {![regexp "MACRO $cell\\s.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $text -> width height]} {
        error "$path gives no SIZE for $cell"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc snmdl::char::seconds {values} {
    return [join [lmap value $values {format %.6g [expr {$value * 1e9}]}] ", "]
}

proc snmdl::char::farads {values} {
    return [join [lmap value $values {format %.6g [expr {$value * 1e12}]}] ", "]
}

proc snmdl::char::joules {values} {
    return [join [lmap value $values {format %.6g [expr {$value * 1e12}]}] ", "]
}

# A table group: rows of the first index, one quoted line each
proc snmdl::char::table {name template result rows format} {
    set lines [list "        $name ($template) \{"]
    lappend lines "          index_1 (\"[seconds [dict get $result slews]]\");"
    lappend lines "          index_2 (\"[farads [dict get $result loads]]\");"
    set quoted [lmap row $rows {string cat \" [$format $row] \"}]
    lappend lines "          values ( \\"
    set last [expr {[llength $quoted] - 1}]
    set k 0
    foreach row $quoted {
        lappend lines "            $row[expr {$k == $last ? "" : ","}] \\"
        incr k
    }
    lappend lines {          );}
    lappend lines "        \}"
    return $lines
}

proc snmdl::char::cell_group {cell result area} {
    set description [describe $cell]
    set lines [list "  cell ($cell) \{" "    area : $area;"]
    set states [dict get $result leakage]
    set total 0.0
    foreach entry $states {
        set total [expr {$total + [lindex $entry 1]}]
    }
    lappend lines [format "    cell_leakage_power : %.6g;" [expr {$total / [llength $states] * 1e12}]]
    foreach entry $states {
        lassign $entry when watts
        lappend lines "    leakage_power () \{"
        lappend lines [format "      value : %.6g;" [expr {$watts * 1e12}]]
        lappend lines "      when : \"$when\";"
        lappend lines "    \}"
    }
    foreach pin [concat [dict get $description inputs] [dict keys [dict get $description bias]]] {
        lappend lines "    pin ($pin) \{"
        lappend lines {      direction : input;}
        lappend lines [format "      capacitance : %.6g;" [expr {[dict get $result capacitance $pin] * 1e12}]]
        if {$pin in [dict get $description inputs]} {
            lappend lines [format "      max_transition : %.6g;" [expr {[lindex [dict get $result slews] end] * 1e9}]]
        }
        lappend lines "    \}"
    }
    foreach output [dict get $description outputs] {
        lappend lines "    pin ($output) \{"
        lappend lines {      direction : output;}
        lappend lines "      function : \"[dict get $description functions $output]\";"
        lappend lines [format "      max_capacitance : %.6g;" [expr {[lindex [dict get $result loads] end] * 1e12}]]
        foreach arc [dict get $result arcs] {
            if {[dict get $arc pin] ne $output} {
                continue
            }
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"[dict get $arc related]\";"
            lappend lines "        timing_sense : [dict get $arc sense];"
            lappend lines {        timing_type : combinational;}
            foreach {group dir key} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
                if {[dict exists $arc $dir]} {
                    lappend lines {*}[table $group delay_$cell $result [dict get $arc $dir $key] seconds]
                }
            }
            lappend lines "      \}"
            lappend lines "      internal_power () \{"
            lappend lines "        related_pin : \"[dict get $arc related]\";"
            foreach dir {rise fall} {
                if {[dict exists $arc $dir]} {
                    lappend lines {*}[table ${dir}_power energy_$cell $result [dict get $arc $dir energy] joules]
                }
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# A cell without arcs: its area, static power and output pins
proc snmdl::char::placed_group {cell description result area} {
    set lines [list "  cell ($cell) \{" "    area : $area;"]
    lappend lines [format "    cell_leakage_power : %.6g;" [expr {[dict get $result leakage] * 1e12}]]
    foreach pin [dict get $description outputs] {
        lappend lines "    pin ($pin) \{" {      direction : output;} "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# Verilog models with specify delays from a library: each model in
# models_dir (build/verilog, from snmdl::cell) is written to out with its
# arcs' delays at the middle slew and the lightest load (a net with its
# receiver alone). Models of cells without arcs are written as they are.
# cells, if given, names the models to write; each must be there.
proc snmdl::char::specify {lib models_dir out {cells ""}} {
    set library [snmdl::liberty::read $lib]
    set arcs [dict create]
    foreach arc [snmdl::liberty::arcs $library] {
        dict lappend arcs [dict get $arc cell] $arc
    }
    file mkdir $out
    set paths {}
    if {$cells eq ""} {
        set models [lsort [glob -nocomplain -directory $models_dir *.v]]
    } else {
        set models [lmap cell $cells {file join $models_dir $cell.v}]
    }
    if {$models eq ""} {
        error "no Verilog models in $models_dir"
    }
    foreach path $models {
        set cell [file rootname [file tail $path]]
        set text [snmdl::spice::slurp $path]
        regsub {\n *// delays from [^\n]*\n *specify\n.*?\n *endspecify\n} $text "\n" text
        if {[dict exists $arcs $cell]} {
            if {![regexp {`timescale 1ns/1ps} $text]} {
                error "$path: specify delays are written in ns to 1 ps, so the timescale must be 1ns/1ps"
            }
            set lines [list "    // delays from [file tail $lib], written by make char" "    specify"]
            foreach arc [dict get $arcs $cell] {
                set table [dict get $arc cell_rise]
                set slews [lindex $table 0]
                set slew [lindex $slews [expr {[llength $slews] / 2}]]
                set load [lindex $table 1 0]
                set rise [snmdl::liberty::lookup [dict get $arc cell_rise] $slew $load]
                set fall [snmdl::liberty::lookup [dict get $arc cell_fall] $slew $load]
                lappend lines [format "        (%s => %s) = (%.3f, %.3f);" \
                    [dict get $arc related] [dict get $arc pin] $rise $fall]
            }
            lappend lines "    endspecify"
            if {![regsub {\nendmodule} $text "\n[join $lines \n]\nendmodule" text]} {
                error "$path has no endmodule"
            }
        }
        set target [file join $out [file tail $path]]
        snmdl::spice::write $target $text
        lappend paths $target
    }
    return $paths
}
