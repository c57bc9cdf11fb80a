package require tcltest
namespace import ::tcltest::*
test known-1 {works} {expr {1}} 1
test known-2 {known wrong} {expr {1}} 2
cleanupTests
