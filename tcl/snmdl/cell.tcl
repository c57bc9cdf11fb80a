# snmdl::cell FAMILY ?-option value ...?: draw one cell and write its views

namespace eval snmdl {
    variable families [dict create \
        pn_inv {namespace pn prefix inv template pn_inv} \
        inj_bias {namespace bias prefix inj template inj_bias}]
}

proc snmdl::cell {family args} {
    variable families
    variable root
    if {![dict exists $families $family]} {
        error "snmdl::cell: unknown family '$family', expected one of: [dict keys $families]"
    }
    set ns ::snmdl::[dict get $families $family namespace]
    set prefix [dict get $families $family prefix]
    set params [${ns}::${prefix}_defaults]
    set out build
    if {[llength $args] % 2} {
        error "snmdl::cell $family: options come in pairs"
    }
    foreach {option value} $args {
        set key [string range $option 1 end]
        if {$option eq "-out"} {
            set out $value
        } elseif {[string index $option 0] ne "-" || ![dict exists $params $key]} {
            error "snmdl::cell $family: unknown option '$option'"
        } else {
            dict set params $key $value
        }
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

    # schematic and model from the hand-written templates
    set views [${ns}::${prefix}_views $params]
    set template [dict get $families $family template]
    write_cdl $template $name $views [file join $out cdl $name.cdl]
    write_verilog $template $name $views [file join $out verilog $name.v]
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

# Fill a template: @NAME@-style fields, and lines that start with @EACH
# repeated once for every output with @K@ and @Y@ set.
proc snmdl::fill {text fields outputs} {
    set result {}
    foreach line [split $text \n] {
        if {[string match "@EACH *" $line]} {
            set body [string range $line 6 end]
            set k 0
            foreach output $outputs {
                lappend result [string map [concat $fields [list @K@ $k @Y@ $output]] $body]
                incr k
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

proc snmdl::fields {name views} {
    set fields [list @NAME@ $name]
    dict for {key value} $views {
        if {$key in {outputs inputs function}} {
            continue
        }
        lappend fields @[string toupper $key]@ ${value}u
    }
    lappend fields @OUTPUTS@ [join [dict get $views outputs]]
    lappend fields @DRAINS@ [llength [dict get $views outputs]]
    return $fields
}

proc snmdl::write_cdl {template name views path} {
    set text [fill [template_text $template cdl] [fields $name $views] [dict get $views outputs]]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc snmdl::write_verilog {template name views path} {
    set ports [concat [dict get $views inputs] [dict get $views outputs]]
    set fields [concat [fields $name $views] [list @PORTS@ [join $ports {, }] \
        @FUNCTION@ [dict get $views function]]]
    set text [fill [template_text $template v] $fields [dict get $views outputs]]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}
