# Magic script for tests/generator.test: the grid into $env(SNMDL_TEST_OUT), then the refused inj_bias options
set out $env(SNMDL_TEST_OUT)

set fd [open $env(SNMDL_TEST_GRID)]
set lines [split [read $fd] \n]
close $fd
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set options [lassign $line name family]
    if {[catch {snmdl::cell $family {*}$options -name $name -out $out} result]} {
        puts "FAILED $name [string map {\n { }} $result]"
    } else {
        puts "BUILT $name $result"
    }
}

foreach options $env(SNMDL_TEST_REFUSED) {
    if {[catch {snmdl::cell inj_bias {*}$options -name refused -out [file join $out refused]} result]} {
        puts "REFUSED $options: $result"
    } else {
        puts "ACCEPTED $options"
    }
}
exit 0
