package require tcltest
namespace import ::tcltest::*
test good-1 {sum} {expr {2 + 2}} 4
cleanupTests
