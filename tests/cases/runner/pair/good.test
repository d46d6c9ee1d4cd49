# Runner case that passes, beside one that fails
package require tcltest 2
namespace import ::tcltest::*
test pair-1 {passes} -body {expr {1 + 1}} -result 2
cleanupTests
