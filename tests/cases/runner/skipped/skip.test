package require tcltest
namespace import ::tcltest::*
testConstraint toolThere 0
test skip-1 {runs} {expr {1}} 1
test skip-2 {needs a missing tool} toolThere {expr {1}} 1
cleanupTests
