# snmdl::cell FAMILY ?-option value ...?: draw one cell and write its views

proc snmdl::cell {family args} {
    variable root
    set families [snmdl::library::families]
    if {![dict exists $families $family]} {
        error "snmdl::cell: unknown family '$family', expected one of: [dict keys $families]"
    }
    set ns ::snmdl::[dict get $families $family file]
    set prefix [dict get $families $family prefix]
    set out build
    if {[llength $args] % 2 == 0 && [dict exists $args -out]} {
        set out [dict get $args -out]
        set args [dict remove $args -out]
    }
    if {[catch {snmdl::library::parameters $family $args} params]} {
        error "snmdl::cell $params"
    }
    ${ns}::${prefix}_check $params
    set name [${ns}::${prefix}_name $params]

    foreach folder {mag gds cdl lef verilog} {
        file mkdir [file join $out $folder]
    }

    # layout
    load snmdl_scratch -force
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -force
    snmdl::draw::reset_boxes
    ${ns}::${prefix}_draw $params
    property LEFclass CORE
    property LEFsite [dict get [snmdl::template::values] site]
    property LEFsymmetry "X Y"
    select clear
    gds write [file join $out gds $name.gds]
    finish_gds [file join $out gds $name.gds] $name [snmdl::draw::boxes]
    lef write [file join $out lef $name.lef] -toplayer
    stamp [file join $out lef $name.lef] "# Written by Magic's lef write from snmdl::cell $family (tcl/snmdl/cell.tcl)"
    # last, because save with a path renames the cell to that path
    save [file normalize [file join $out mag $name]]

    # schematic from the family's hand-written template, model from its functions
    set views [snmdl::library::check_views $name [${ns}::${prefix}_views $params]]
    write_cdl $family $name $views [file join $out cdl $name.cdl]
    write_verilog $family $name $views [file join $out verilog $name.v]
    return $name
}

# Finish a GDS file that Magic wrote: set every date to a fixed one, since
# Magic stamps the library and cell records with the time of writing, and
# add the implant and marker boxes that Magic does not draw (the pSD strips
# of the template, EXTBlock over rppd). boxes is a list of
# {layer datatype x1 y1 x2 y2} in um, added to the named cell.
proc snmdl::finish_gds {path cell boxes} {
    set date [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set result {}
    set current ""
    set added 0
    set um_per_unit 0.001
    foreach {kind record} [snmdl::template::gds_records $path] {
        switch -- $kind {
            0102 - 0502 {
                set record [string range $record 0 3]$date
            }
            0305 {
                set um_per_unit [expr {[snmdl::template::real8 $record 12] * 1e6}]
            }
            0606 {
                set current [string trimright [string range $record 4 end] "\0"]
            }
            0700 {
                if {$current eq $cell} {
                    foreach box $boxes {
                        append result [gds_box $box $um_per_unit]
                    }
                    set added 1
                }
            }
        }
        append result $record
    }
    if {!$added && [llength $boxes]} {
        error "no cell $cell in $path to add boxes to"
    }
    set fd [open $path wb]
    puts -nonewline $fd $result
    close $fd
}

proc snmdl::gds_box {box um_per_unit} {
    lassign $box layer datatype x1 y1 x2 y2
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x / $um_per_unit)}] [expr {round($y / $um_per_unit)}]
    }
    return [binary format SS 4 0x0800][binary format SSS 6 0x0D02 $layer][binary format SSS 6 0x0E02 $datatype][binary format SSI10 44 0x1003 $points][binary format SS 4 0x1100]
}

# Put a first line on a generated file that says what wrote it
proc snmdl::stamp {path line} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set fd [open $path w]
    puts $fd $line
    puts -nonewline $fd $text
    close $fd
}

# Fill a template: @NAME@-style fields, lines that start with @EACH
# repeated once for every output with @K@ and @Y@ set, and lines that
# start with @FOR NAME repeated once for every item of the list NAME in
# repeats, each item a list of fields and values.
proc snmdl::fill {text fields outputs {repeats {}}} {
    set result {}
    foreach line [split $text \n] {
        if {[string match "@EACH *" $line]} {
            set body [string range $line 6 end]
            set k 0
            foreach output $outputs {
                lappend result [string map [concat $fields [list @K@ $k @Y@ $output]] $body]
                incr k
            }
        } elseif {[regexp {^@FOR (\w+) (.*)$} $line -> name body]} {
            if {![dict exists $repeats $name]} {
                error "template line '@FOR $name' has no list to repeat over"
            }
            foreach item [dict get $repeats $name] {
                lappend result [string map [concat $fields $item] $body]
            }
        } else {
            lappend result [string map $fields $line]
        }
    }
    set text [join $result \n]
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "template field $field has no value"
    }
    return $text
}

proc snmdl::template_text {name suffix} {
    variable root
    set path [file join $root tcl snmdl templates $name.$suffix]
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# Template fields: the name, every size of the views in um, and the open
# drains (@OUTPUTS@, @DRAINS@, and the @EACH lines)
proc snmdl::fields {name views} {
    set fields [list @NAME@ $name]
    dict for {key value} $views {
        if {$key in {ports functions weakest repeats}} {
            continue
        }
        lappend fields @[string toupper $key]@ ${value}u
    }
    set outputs [snmdl::library::ports $views {nout pout}]
    lappend fields @OUTPUTS@ [join $outputs]
    lappend fields @DRAINS@ [llength $outputs]
    return $fields
}

proc snmdl::write_cdl {family name views path} {
    set outputs [snmdl::library::ports $views {nout pout}]
    set repeats [expr {[dict exists $views repeats] ? [dict get $views repeats] : {}}]
    set text [fill [template_text $family cdl] [fields $name $views] $outputs $repeats]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# The Verilog model: every port but the supplies, one assign an output.
# Functions are in Liberty's syntax (!, &, |, 0 and 1).
proc snmdl::write_verilog {family name views path} {
    set ports [snmdl::library::ports $views {pin nin bias nout pout bias_out}]
    set lines [list "// Written by snmdl::cell $family (tcl/snmdl/cell.tcl)" \
        "`timescale 1ns/1ps" "`celldefine" "module $name ([join $ports {, }]);"]
    foreach port $ports {
        set kind [dict get $views ports $port]
        lappend lines "    [expr {$kind in {nout pout bias_out} ? "output" : "input"}] $port;"
    }
    lappend lines ""
    dict for {port function} [dict get $views functions] {
        lappend lines "    assign $port = [verilog_expression $function];"
    }
    lappend lines endmodule `endcelldefine
    set fd [open $path w]
    puts $fd [join $lines \n]
    close $fd
}

proc snmdl::verilog_expression {function} {
    switch -- $function {
        0 {return 1'b0}
        1 {return 1'b1}
    }
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $function]} {
        error "function '$function' is not made of ports, !, &, | and parentheses"
    }
    return [string map {! ~ & " & " | " | "} [string map {" " ""} $function]]
}
