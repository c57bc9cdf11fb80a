package require tcltest
namespace import ::tcltest::*
test three-1 {a} {expr {1}} 1
test three-2 {b} {expr {2}} 2
test three-3 {c} {expr {3}} 3
cleanupTests
