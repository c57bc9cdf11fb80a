package require tcltest
namespace import ::tcltest::*
test extra-1 {a} {expr {1}} 1
cleanupTests
