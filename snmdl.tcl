# snmdl rcfile: magic -dnull -noconsole -T ihp-sg13g2 -rcfile snmdl.tcl

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "snmdl: PDK_ROOT must point at the folder that holds ihp-sg13g2"
    exit 1
}

# The kit's rcfile loads the technology from PDK_ROOT, so a Magic started
# without a local copy of the tech file (-T failed) still ends up right.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if {[tech name] ne "ihp-sg13g2"} {
    puts stderr "snmdl: technology ihp-sg13g2 did not load"
    exit 1
}

# Repeatable GDS. The dates in the file are set afterwards by
# snmdl::fix_gds_dates: "gds datestamp" fixes only one of them here, and
# after a -T start it also dropped pSD mask hints from the output.
random seed 20261222

namespace eval snmdl {
    variable root [file dirname [file normalize [info script]]]
}
source [file join $snmdl::root template.tcl]
source [file join $snmdl::root tcl library.tcl]
source [file join $snmdl::root tcl snmdl cell.tcl]
snmdl::library::load
