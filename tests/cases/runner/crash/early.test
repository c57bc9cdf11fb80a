package require tcltest
namespace import ::tcltest::*
test early-1 {works} {expr {1}} 1
exit 3
cleanupTests
