# Runner case that fails, beside one that passes
package require tcltest 2
namespace import ::tcltest::*
test pair-2 {fails} -body {expr {1 + 1}} -result 3
cleanupTests
