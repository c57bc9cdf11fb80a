package require tcltest
namespace import ::tcltest::*
test late-1 {works} {expr {1}} 1
cleanupTests
error {boom after the summary}
