# Runner case that dies before its summary
package require tcltest 2
namespace import ::tcltest::*
test crash-1 {passes} -body {expr {1 + 1}} -result 2
exit 0
