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
foreach options {
    {-drains 4}
    {-drains 4 -driver_w 0.8}
    {-drains 2 -injector_w 4.0}
    {-drains 1 -injector_w 0.5 -injector_l 0.13}
} {
    if {[catch {snmdl::cell pn_inv {*}$options -out $out} result]} {
        puts "FAILED $options: $result"
    } else {
        puts "NAMED $options -> $result"
    }
}
foreach options {
    {-drains 0} {-drains 9} {-drains two} {-ratio abc} {-ratio 0.2} {-ratio 8.5}
    {-colour red} {-drains} {-ratio 2 -driver_w 1.0} {-driver_w 0.25} {-driver_w 4.05}
    {-driver_w 0.603} {-injector_w 0.25} {-injector_w 16.5} {-injector_w 2.57}
    {-injector_l 0.12} {-injector_l 0.2525} {-driver_l 0.35} {-ratio 0.3 -injector_w 0.3}
} {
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
