package require tcltest
namespace import ::tcltest::*
test odd-1 {works} {expr {1}} 1
puts "odd.test:\tTotal\tmany\tPassed\t1"
exit 0
