# ngspice runs outside signoff: corners, model header, one run folder a job

namespace eval snmdl::spice {
    # Corners by name. tt and ss are the specification's. sf_hot is the
    # sizing corner of N-type outputs: slow NMOS, fast PMOS and the
    # low-resistance rppd corner give the highest V_L. fs_hot is its mirror
    # for P-type outputs, where a slow PMOS driver holds V_H against the
    # NMOS injector. ff_cold gives the highest injector current. ff_hot,
    # ss_cold and sf_cold widen the study of the VBN mirror.
    variable corners [dict create \
        tt      {process tt vdd 1.2  temp 25  res typ cap typ hbt typ} \
        ss      {process ss vdd 1.08 temp 125 res wcs cap wcs hbt wcs} \
        sf_hot  {process sf vdd 1.08 temp 125 res bcs cap typ hbt typ} \
        ff_cold {process ff vdd 1.32 temp -40 res bcs cap bcs hbt bcs} \
        fs_cold {process fs vdd 1.32 temp -40 res typ cap typ hbt typ} \
        ff_hot  {process ff vdd 1.32 temp 125 res bcs cap bcs hbt bcs} \
        ss_cold {process ss vdd 1.08 temp -40 res wcs cap wcs hbt wcs} \
        sf_cold {process sf vdd 1.08 temp -40 res bcs cap typ hbt typ} \
        fs_hot  {process fs vdd 1.08 temp 125 res bcs cap typ hbt typ}]
}

proc snmdl::spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name', expected one of: [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# The kit, under PDK_ROOT or else /opt/pdk as the Makefile has it
proc snmdl::spice::pdk {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    if {![file isdirectory $root/ihp-sg13g2]} {
        error "PDK_ROOT must point at the folder that holds ihp-sg13g2"
    }
    return $root/ihp-sg13g2
}

# Model lines, temperature and vdd of a corner, the same sections that
# signoff loads. A seed of 1 or more draws one mismatch sample.
proc snmdl::spice::header {name {seed ""}} {
    set c [corner $name]
    set folder [pdk]/libs.tech/ngspice/models
    set end [expr {$seed eq "" ? "" : "_mismatch"}]
    set process [dict get $c process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list \
        MOSlv mos_$process$end MOShv mos_$process$end \
        RES res_[dict get $c res]$end CAP cap_[dict get $c cap]$end \
        HBT hbt_[dict get $c hbt]$end DIO dio_$diode] {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    lappend lines ".include $folder/sg13g2_bondpad.lib"
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}]"
    lappend lines ".temp [dict get $c temp]"
    lappend lines ".param vdd=[dict get $c vdd]"
    return [join $lines \n]\n
}

# Write deck into folder beside a start-up file that loads the kit's OSDI
# models, run ngspice there in one thread, and return what it printed.
# A non-zero exit or an error line from ngspice is an error.
proc snmdl::spice::run {folder deck} {
    set command [prepare $folder $deck]
    set code [catch {exec {*}$command} out]
    return [finish $folder $code $out]
}

# The folder gets the deck and its start-up file; the result is the
# command that runs ngspice there, output and errors together
proc snmdl::spice::prepare {folder deck} {
    file mkdir $folder
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach osdi [lsort [glob -nocomplain [pdk]/libs.tech/ngspice/osdi/*.osdi]] {
        lappend init "osdi $osdi"
    }
    write [file join $folder .spiceinit] [join $init \n]\n
    write [file join $folder deck.sp] $deck
    set command [list env SPICE_USERINIT_DIR=[file normalize $folder] PDK=ihp-sg13g2 \
        ngspice -b deck.sp]
    return [list sh -c {cd "$1" && shift && exec "$@" 2>&1} sh $folder {*}$command]
}

# Keep what a run printed in run.out and return it, or fail on a non-zero
# exit (code) or an error line
proc snmdl::spice::finish {folder code out} {
    write [file join $folder run.out] $out
    if {$code} {
        regsub {\nchild process exited abnormally$} $out {} out
        set lines [split [string trim $out] \n]
        set first [lsearch -inline -regexp $lines {(?i)^\s*(error|fatal)}]
        if {$first eq ""} {
            set first [lindex $lines end]
        }
        error "ngspice failed in $folder: [string trim $first]"
    }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {
            error "ngspice reported '[string trim $line]' in $folder"
        }
    }
    return $out
}

proc snmdl::spice::write {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# The figures that a run printed as "name = number", for exactly the
# names asked for. A name printed twice, missing, or with a value that is
# not a finite number is an error.
proc snmdl::spice::figures {out names} {
    set found [dict create]
    foreach line [split $out \n] {
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name was not printed"
        }
    }
    return $found
}

# A deck as signoff would run it: its title line, then the corner's model
# lines and the netlists, then the rest of the deck
proc snmdl::spice::with_models {deck corner netlists {seed ""}} {
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    if {![string match {\**} $title]} {
        error "a deck starts with its title line, not '$title'"
    }
    set text "$title\n[header $corner $seed]"
    foreach path $netlists {
        if {![file readable $path]} {
            error "no netlist $path"
        }
        append text ".include [file normalize $path]\n"
    }
    return $text$body
}

# Run a deck file at a corner on the given netlists and read its figures
proc snmdl::spice::bench {folder path corner netlists names {seed ""}} {
    set out [run $folder [with_models [slurp $path] $corner $netlists $seed]]
    return [figures $out $names]
}

proc snmdl::spice::slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# The lines of subcircuit cell in a SPICE file, continuations joined
proc snmdl::spice::subckt {path cell} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    regsub -all {\n\+} [slurp $path] { } text
    set bodies {}
    set body ""
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set body [list $line]
        } elseif {$inside && $first eq ".ends"} {
            lappend bodies $body
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {[llength $bodies] != 1} {
        error "$path defines subcircuit $cell [llength $bodies] times, expected once"
    }
    return [lindex $bodies 0]
}

# Options of a command over their defaults; an unknown key or a key
# without a value is an error
proc snmdl::spice::options {defaults words} {
    if {[llength $words] % 2} {
        error "option [lindex $words end] has no value"
    }
    foreach {key value} $words {
        if {![dict exists $defaults $key]} {
            error "unknown option $key, expected one of: [dict keys $defaults]"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# The ports of subcircuit cell, in their order
proc snmdl::spice::ports {path cell} {
    set ports {}
    foreach port [lrange [regexp -all -inline {\S+} [lindex [subckt $path $cell] 0]] 2 end] {
        if {[string match *=* $port]} {
            error "$path: subcircuit $cell has a parameter ($port)"
        }
        lappend ports $port
    }
    return $ports
}

# The figures that a run echoed as "PREFIX: name = number", exactly those
# named. Every line with the prefix must hold a name and a number.
proc snmdl::spice::echoed {out names prefix} {
    set lines {}
    foreach line [split $out \n] {
        if {![string match "$prefix: *" $line]} {
            continue
        }
        set rest [string range $line [string length "$prefix: "] end]
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*) =(.*)$} $rest -> name value]} {
            error "garbled figure line '$line'"
        }
        set value [string trim $value]
        if {$value eq ""} {
            error "figure $name has no value; its measurement failed"
        }
        lappend lines "$name = $value"
    }
    return [figures [join $lines \n] $names]
}

# The short commit and the paths that git lists as changed, except skip
proc snmdl::spice::tree {root skip} {
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes {}
    foreach line [split [exec git -C $root status --porcelain] \n] {
        set path [string range $line 3 end]
        if {$line ne "" && $path ne $skip} {
            lappend changes $path
        }
    }
    return [list $commit $changes]
}
