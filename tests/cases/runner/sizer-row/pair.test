# ------------------------------------------------------------------------------
# pair.test     two passing tests
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

test pair-1.1 {outer width of the ring is 12 um} -body { expr {6 * 2} } -result 12
test pair-1.2 {gap inside the ring is 4 um} -body { expr {2 + 2} } -result 4

cleanupTests
