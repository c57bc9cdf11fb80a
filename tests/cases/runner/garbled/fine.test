package require tcltest
namespace import ::tcltest::*
test fine-1 {works} {expr {1}} 1
cleanupTests
