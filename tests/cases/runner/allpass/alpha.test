package require tcltest
namespace import ::tcltest::*
test alpha-1 {sum} {expr {1 + 1}} 2
test alpha-2 {join} {join {a b} -} a-b
test alpha-3 {length} {string length abc} 3
cleanupTests
