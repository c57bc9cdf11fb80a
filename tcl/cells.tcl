# Build every library cell into build/ (run by make cells)

set failed 0
foreach name [snmdl::library::names] {
    set family [snmdl::library::family $name]
    set options [snmdl::library::entry $name options]
    if {[catch {snmdl::cell $family {*}$options} message]} {
        puts stderr "snmdl: $name ($family $options): $message"
        set failed 1
    } elseif {$message ne $name} {
        puts stderr "snmdl: $family $options drew $message, not the library cell $name"
        set failed 1
    } else {
        puts "snmdl: built $message"
    }
}
exit $failed
