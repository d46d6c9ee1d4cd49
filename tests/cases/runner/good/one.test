# Runner case that passes
package require tcltest 2
namespace import ::tcltest::*
test good-1 {passes} -body {expr {1 + 1}} -result 2
cleanupTests
