# Runner case for selecting tests
package require tcltest 2
namespace import ::tcltest::*
test select-1 {passes} -body {expr {1 + 1}} -result 2
test select-2 {fails} -body {expr {1 + 1}} -result 3
test select-3 {skipped} -constraints nosuchconstraint -body {expr {1}} -result 1
cleanupTests
