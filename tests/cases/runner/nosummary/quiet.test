package require tcltest
namespace import ::tcltest::*
test quiet-1 {works} {expr {1}} 1
