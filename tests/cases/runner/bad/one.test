# Runner case that fails
package require tcltest 2
namespace import ::tcltest::*
test bad-1 {passes} -body {expr {1 + 1}} -result 2
test bad-2 {fails} -body {expr {1 + 1}} -result 3
cleanupTests
