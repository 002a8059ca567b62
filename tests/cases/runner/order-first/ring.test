# ------------------------------------------------------------------------------
# ring.test     two failing tests
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

test ring-1.1 {tap ring is closed, 0 gaps} -body { expr {1} } -result 0
test ring-1.2 {diff outside the ring is 0 um} -body { expr {4} } -result 0

cleanupTests
