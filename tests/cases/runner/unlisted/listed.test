package require tcltest
namespace import ::tcltest::*
test listed-1 {a} {expr {1}} 1
cleanupTests
