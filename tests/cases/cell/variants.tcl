# Magic script for tests/cell.test: pn_inv variants into $env(SNMDL_TEST_OUT)
set out $env(SNMDL_TEST_OUT)
foreach drains {1 2 3 4} {
    foreach ratio {1 2 4} {
        if {[catch {snmdl::cell pn_inv -drains $drains -ratio $ratio -out $out} result]} {
            puts "FAILED $drains $ratio: $result"
        } else {
            puts "BUILT $drains $ratio $result"
        }
    }
}
foreach options {{-drains 0} {-drains 9} {-drains two} {-ratio abc} {-ratio 0.2} {-ratio 1.003} {-colour red} {-drains}} {
    if {[catch {snmdl::cell pn_inv {*}$options -out $out} result]} {
        puts "REFUSED $options"
    } else {
        puts "ACCEPTED $options"
    }
}
if {[catch {snmdl::cell nokit_inv -out $out} result]} {
    puts "REFUSED family nokit_inv"
} else {
    puts "ACCEPTED family nokit_inv"
}
exit 0
