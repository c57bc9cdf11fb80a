# make char: every characterised cell at tt and ss, the static power of
# the cells without arcs, then Liberty and the Verilog delays taken from it
source [file join [file dirname [file normalize [info script]]] char.tcl]

if {[catch {snmdl::spice::options [dict create -workers 2 -extracted build/extracted -out build/char \
        -lib build/lib -models build/verilog -verilog build/char/verilog -config signoff/snmdl.toml] $argv} options]} {
    puts stderr "char: $options"
    exit 2
}
dict with options {}

set corners {tt ss}
set cells [dict keys $snmdl::char::cells]
if {[catch {
    set results [snmdl::char::run $cells $corners ${-workers} ${-extracted} ${-out} ${-config}]
    lappend results {*}[snmdl::char::static_power [dict keys $snmdl::char::placed] $corners \
        ${-workers} ${-extracted} ${-out}]
    foreach corner $corners {
        set paths {}
        foreach path $results {
            if {[file tail [file dirname $path]] eq $corner} {
                lappend paths $path
            }
        }
        puts [snmdl::char::liberty $corner $paths lef [file join ${-lib} snmdl_$corner.lib]]
    }
    foreach path [snmdl::char::specify [file join ${-lib} snmdl_tt.lib] ${-models} ${-verilog} [snmdl::library::names]] {
        puts $path
    }
} message]} {
    puts stderr "char: $message"
    exit 1
}
