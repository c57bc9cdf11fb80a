# Build every library cell into build/ (run by make cells)

set failed 0
foreach {family options} {
    pn_inv {-drains 4}
    inj_bias {}
} {
    if {[catch {snmdl::cell $family {*}$options} message]} {
        puts stderr "snmdl: $family $options: $message"
        set failed 1
    } else {
        puts "snmdl: built $message"
    }
}
exit $failed
