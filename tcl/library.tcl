# The library cells, read by make, the generator, the characteriser, the benches and the tests

namespace eval snmdl::library {
    variable here [file dirname [file normalize [info script]]]

    # Families: the file in tcl/snmdl that holds them and the prefix of
    # their defaults, name, check, draw and views procedures. The netlist
    # template is tcl/snmdl/templates/FAMILY.cdl.
    variable families {
        pn_inv   {file pn   prefix inv}
        pn_aoi   {file pn   prefix aoi}
        nn_buf   {file nn   prefix buf}
        np_oai   {file np   prefix oai}
        inj_bias {file bias prefix inj}
    }

    # Cells in build order, each a family and its options
    variable cells {
        pn_inv1  {family pn_inv options {-drains 1}}
        pn_inv4  {family pn_inv options {-drains 4}}
        nn_buf   {family nn_buf options {}}
        pn_aoi22 {family pn_aoi options {}}
        np_oai22 {family np_oai options {}}
        inj_bias {family inj_bias options {}}
    }

    # The unit load of each open-drain kind: the cell and input that the
    # output lands on
    variable receivers {
        nout {pn_inv1 A}
        pout {nn_buf A}
    }

    # Port kinds that family views may give
    variable kinds {pin nin nout pout bias bias_out power ground}
}

proc snmdl::library::names {} {
    variable cells
    return [dict keys $cells]
}

proc snmdl::library::families {} {
    variable families
    return $families
}

proc snmdl::library::family {cell} {
    return [entry $cell family]
}

proc snmdl::library::entry {cell key} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no library cell '$cell', expected one of: [names]"
    }
    return [dict get $cells $cell $key]
}

# Source draw.tcl and every family file, at global level so that their
# namespaces are absolute. tclsh users of views need no Magic, since
# nothing runs the draw procedures there.
proc snmdl::library::load {} {
    variable here
    variable families
    if {[info commands ::snmdl::template::values] eq ""} {
        uplevel #0 [list source [file join [file dirname $here] template.tcl]]
    }
    if {[info commands ::snmdl::draw::rect] eq ""} {
        uplevel #0 [list source [file join $here snmdl draw.tcl]]
    }
    set files {}
    dict for {family entry} $families {
        set file [dict get $entry file]
        if {$file ni $files} {
            lappend files $file
            uplevel #0 [list source [file join $here snmdl $file.tcl]]
        }
    }
    return $files
}

# The fully qualified name of a family procedure, such as
# ::snmdl::pn::inv_views for pn_inv views
proc snmdl::library::command {family step} {
    variable families
    if {![dict exists $families $family]} {
        error "unknown family '$family', expected one of: [dict keys $families]"
    }
    set entry [dict get $families $family]
    return ::snmdl::[dict get $entry file]::[dict get $entry prefix]_$step
}

# The parameters of a family with options applied, as snmdl::cell takes
# them (-name and -out aside)
proc snmdl::library::parameters {family options} {
    set params [[command $family defaults]]
    if {[llength $options] % 2} {
        error "$family: options come in pairs"
    }
    foreach {option value} $options {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $params $key]} {
            error "$family: unknown option '$option'"
        }
        dict set params $key $value
    }
    return $params
}

# The views dict of a library cell: ports with their kinds in schematic
# order, output functions, the weakest path's input levels and the sizes
# of the netlist template
proc snmdl::library::views {cell} {
    set family [family $cell]
    set params [parameters $family [entry $cell options]]
    [command $family check] $params
    set name [[command $family name] $params]
    if {$name ne $cell} {
        error "library cell $cell: its family and options give the name $name"
    }
    return [check_views $cell [[command $family views] $params]]
}

# Every port has a known kind, every output a function and every
# function an output
proc snmdl::library::check_views {cell views} {
    variable kinds
    foreach key {ports functions weakest} {
        if {![dict exists $views $key]} {
            error "$cell: views give no '$key'"
        }
    }
    set ports [dict get $views ports]
    if {[catch {dict size $ports}] || [llength $ports] != 2 * [dict size $ports]} {
        error "$cell: ports must be pairs of a port and its kind, each port once"
    }
    dict for {port kind} $ports {
        if {$kind ni $kinds} {
            error "$cell: port $port has an unknown kind '$kind', expected one of: $kinds"
        }
    }
    set outputs [ports $views {nout pout bias_out}]
    set functions [dict get $views functions]
    if {[lsort [dict keys $functions]] ne [lsort $outputs]} {
        error "$cell: functions are given for '[dict keys $functions]', but the outputs are '$outputs'"
    }
    dict for {port level} [dict get $views weakest] {
        if {[dict get $ports $port] ni {pin nin} || $level ni {0 1}} {
            error "$cell: the weakest path sets $port to '$level', not an input to 0 or 1"
        }
    }
    return $views
}

# Ports, functions and weakest path of a multidrain inverter: input A of
# the given kind, its bias port, drains Y0, Y1 ... (Y alone for one drain)
# and the supplies
proc snmdl::library::inverter {kind bias drains} {
    set ports [list A $kind $bias bias]
    set functions {}
    foreach drain [drain_names $drains] {
        lappend ports $drain nout
        lappend functions $drain !A
    }
    lappend ports VDD power VSS ground
    return [list ports $ports functions $functions weakest {A 1}]
}

# Names of the open drains of a multidrain driver
proc snmdl::library::drain_names {drains} {
    if {$drains == 1} {
        return Y
    }
    set names {}
    for {set k 0} {$k < $drains} {incr k} {
        lappend names Y$k
    }
    return $names
}

# Every input of the given kind in the library, as {cell port} pairs
proc snmdl::library::inputs_of {kind} {
    set found {}
    foreach cell [names] {
        foreach port [ports [views $cell] $kind] {
            lappend found [list $cell $port]
        }
    }
    return $found
}

# The ports of the given kinds, in schematic order
proc snmdl::library::ports {views kinds} {
    set result {}
    dict for {port kind} [dict get $views ports] {
        if {$kind in $kinds} {
            lappend result $port
        }
    }
    return $result
}

# What a sign-off configuration leaves out of the library: a list of
# problems, empty when every library cell is named ([library] cells or a
# [[cell]] entry), no other cell is, and, where fixtures is 1, every cell
# with open drains has a [[cell]] entry with a fixture
proc snmdl::library::unconfigured {path {fixtures 1}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set named {}
    if {[regexp {\ncells = \[([^\]]*)\]} $text -> listed]} {
        foreach {all name} [regexp -all -inline {"([^"]+)"} $listed] {
            lappend named $name
        }
    }
    set fixtured {}
    foreach block [lrange [split [string map {"\[\[cell\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        if {![regexp {^\s*name = "([^"]+)"} $block -> name]} {
            error "$path: a \[\[cell\]\] entry has no name on its first line"
        }
        lappend named $name
        if {[regexp {\nfixture = } $block]} {
            lappend fixtured $name
        }
    }
    set problems {}
    foreach name [names] {
        if {$name ni $named} {
            lappend problems "$name is not named"
        } elseif {$fixtures && [ports [views $name] {nout pout}] ne "" && $name ni $fixtured} {
            lappend problems "$name has no \[\[cell\]\] entry with a fixture"
        }
    }
    foreach name [lsort -unique $named] {
        if {$name ni [names]} {
            lappend problems "$name is not a library cell"
        }
    }
    return $problems
}

# tclsh tcl/library.tcl names: the cell names, one line (for make)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "names"} {
        puts stderr "usage: tclsh tcl/library.tcl names"
        exit 2
    }
    puts [join [snmdl::library::names]]
}
