# ------------------------------------------------------------------------------
# ring.test     one failing test
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

test ring-1.1 {diff outside the ring is 0 um} -body { expr {4} } -result 0

cleanupTests
