package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] missing-input.tcl]
test broken-1 {never reached} {expr {1}} 1
cleanupTests
