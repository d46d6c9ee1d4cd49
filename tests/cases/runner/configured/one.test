# Runner case that configures tcltest before its tests, as most test files do
package require tcltest 2
namespace import ::tcltest::*
configure -debug 0
test configured-1 {passes} -body {expr {1 + 1}} -result 2
test configured-2 {fails} -body {expr {1 + 1}} -result 3
cleanupTests
