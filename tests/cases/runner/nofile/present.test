package require tcltest
namespace import ::tcltest::*
test present-1 {works} {expr {1}} 1
cleanupTests
