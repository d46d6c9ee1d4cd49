# Runner case with a listed miss
package require tcltest 2
namespace import ::tcltest::*
test miss-1 {passes} -body {expr {1 + 1}} -result 2
test miss-2 {fails} -body {expr {1 + 1}} -result 3
cleanupTests
