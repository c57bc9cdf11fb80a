package require tcltest
namespace import ::tcltest::*
test real-1 {works} {expr {1}} 1
cleanupTests
