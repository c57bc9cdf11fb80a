# snmdl::template::check on hand-written cases and on the built cells
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases template]
source [file join $root template.tcl]

# the departures of a case, or the error it raises
proc departures {case} {
    snmdl::template::check_shapes \
        [snmdl::template::read_shapes [file join $::cases $case.shapes]]
}

# does one departure match the pattern?
proc reports {case pattern} {
    expr {[lsearch -glob [departures $case] $pattern] >= 0}
}

test template-1.1 {a clean cell has no departure} -body {
    departures clean
} -result {}

# one case just past each limit
foreach {case pattern} {
    height      {height: 3.785 um*}
    width       {width: 2.885 um is not a multiple*}
    origin      {origin:*}
    rail_wide   {rails: Metal1 at the left edge*}
    rail_narrow {rails: Metal1 at the left edge*}
    rail_short  {rails: the VSS rail does not run the full width}
    nwell_low   {NWell:*}
    nwell_high  {NWell:*}
    nwell_side  {NWell:*}
    psd_low     {pSD: drawn outside the two strips}
    psd_high    {pSD: the PMOS strip*is not covered}
    psd_side    {pSD: the tie strip*is not covered}
    psd_stray   {pSD: drawn outside the two strips}
    tie_gap     {ties: Activ of tie_vss*}
    tie_narrow  {ties: Activ of tie_vdd*}
    no_boundary {prBoundary: expected one rectangle, found 0}
} {
    test template-2.$case "$case is reported" -body {
        reports $case $pattern
    } -result 1
}

test template-3.1 {a line with five numbers is an error} -body {
    departures garbled
} -returnCodes error -match glob -result {*expected LAYER DATATYPE*}

test template-3.2 {a word for a coordinate is an error} -body {
    departures garbled_word
} -returnCodes error -match glob -result {*'top' is not a coordinate}

test template-3.3 {a missing shapes file is an error} -body {
    departures no_such_case
} -returnCodes error -match glob -result {cannot read shapes file*}

# the GDS reader, on what make cells built
set built [file join $root build gds]

source [file join $root tcl library.tcl]
foreach name [snmdl::library::names] {
    test template-4.$name "$name as built meets the template" -body {
        snmdl::template::check [file join $built $name.gds]
    } -result {}
}

test template-4.3 {a missing GDS file is an error} -body {
    snmdl::template::check [file join $built no_such_cell.gds]
} -returnCodes error -match glob -result {cannot read GDS file*}

test template-4.4 {a GDS file cut short is an error} -setup {
    set fd [open [file join $built pn_inv4.gds] rb]
    set data [read $fd]
    close $fd
    set cut [makeFile {} cut.gds]
    set fd [open $cut wb]
    puts -nonewline $fd [string range $data 0 [expr {[string length $data] / 2}]]
    close $fd
} -body {
    snmdl::template::check $cut
} -cleanup {
    removeFile cut.gds
} -returnCodes error -match regexp -result {GDS file .* (ends inside|has a bad record|has no ENDLIB)}

# a one-cell library with a six-point boundary, written here
proc tiny_gds {path points} {
    set out [binary format SS 6 0x0002][binary format S 600]
    append out [binary format SS 28 0x0102][binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    append out [binary format SSa2 6 0x0206 "x\0"]
    # UNITS: 0.001 user units and 1e-9 m per database unit, as GDS reals
    append out [binary format SS 20 0x0305][binary format H16H16 3E4189374BC6A7F0 3944B82FA09B5A54]
    append out [binary format SS 28 0x0502][binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    append out [binary format SSa2 6 0x0606 "x\0"]
    append out [binary format SS 4 0x0800][binary format SSS 6 0x0D02 8][binary format SSS 6 0x0E02 0]
    append out [binary format SS [expr {4 + 4 * [llength $points]}] 0x1003][binary format I* $points]
    append out [binary format SS 4 0x1100][binary format SS 4 0x0700][binary format SS 4 0x0400]
    set fd [open $path wb]
    puts -nonewline $fd $out
    close $fd
}

test template-4.5 {a rectangle written here reads back in um} -setup {
    set path [makeFile {} rect.gds]
    tiny_gds $path {0 0 2000 0 2000 500 0 500 0 0}
} -body {
    snmdl::template::read_gds $path
} -cleanup {
    removeFile rect.gds
} -result {{8 0} {{0.0 0.0 2.0 0.5}}}

test template-4.6 {a boundary that is no rectangle is an error} -setup {
    set path [makeFile {} ell.gds]
    tiny_gds $path {0 0 2000 0 2000 500 1000 500 1000 1000 0 1000 0 0}
} -body {
    snmdl::template::read_gds $path
} -cleanup {
    removeFile ell.gds
} -returnCodes error -match glob -result {*not a rectangle*}

# A one-cell library whose cell holds one element, given as its records.
# Cell y is there for the references to point at.
proc element_gds {path element} {
    set date [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set out [binary format SS 6 0x0002][binary format S 600]
    append out [binary format SS 28 0x0102]$date
    append out [binary format SSa2 6 0x0206 "x\0"]
    append out [binary format SS 20 0x0305][binary format H16H16 3E4189374BC6A7F0 3944B82FA09B5A54]
    append out [binary format SS 28 0x0502]$date[binary format SSa2 6 0x0606 "y\0"][binary format SS 4 0x0700]
    append out [binary format SS 28 0x0502]$date[binary format SSa2 6 0x0606 "x\0"]
    append out $element
    append out [binary format SS 4 0x0700][binary format SS 4 0x0400]
    set fd [open $path wb]
    puts -nonewline $fd $out
    close $fd
}

set sname [binary format SSa2 6 0x1206 "y\0"]
set layer [binary format SSS 6 0x0D02 8][binary format SSS 6 0x0E02 0]
set endel [binary format SS 4 0x1100]
foreach {what code element} [list \
    SREF 0A [binary format SS 4 0x0A00]$sname[binary format SSI2 12 0x1003 {0 0}]$endel \
    AREF 0B [binary format SS 4 0x0B00]$sname[binary format SSSS 8 0x1302 2 2][binary format SSI6 28 0x1003 {0 0 2000 0 0 2000}]$endel \
    PATH 09 [binary format SS 4 0x0900]$layer[binary format SSI 8 0x0F03 200][binary format SSI4 20 0x1003 {0 0 2000 0}]$endel \
    BOX 2D [binary format SS 4 0x2D00][binary format SSS 6 0x0D02 8][binary format SSS 6 0x2E02 0][binary format SSI10 44 0x1003 {0 0 2000 0 2000 500 0 500 0 0}]$endel] {
    test template-5.$what "a $what is an error that names it" -setup {
        set path [makeFile {} element.gds]
        element_gds $path $element
    } -body {
        snmdl::template::read_gds $path x
    } -cleanup {
        removeFile element.gds
    } -returnCodes error -match glob -result "GDS file * holds an element this check does not read ($what, record $code)"
}

cleanupTests
