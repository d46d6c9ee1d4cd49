# Runner case with a skipped test
package require tcltest 2
namespace import ::tcltest::*
test skip-1 {skipped} -constraints nosuchconstraint -body {expr {1}} -result 1
cleanupTests
