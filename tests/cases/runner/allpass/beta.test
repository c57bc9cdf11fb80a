package require tcltest
namespace import ::tcltest::*
test beta-1 {upper} {string toupper x} X
test beta-2 {lindex} {lindex {p q} 1} q
cleanupTests
