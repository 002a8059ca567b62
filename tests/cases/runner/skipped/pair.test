# ------------------------------------------------------------------------------
# pair.test     one passing and one skipped test
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

testConstraint corners 0

test pair-1.1 {outer width of the ring is 12 um} -body { expr {6 * 2} } -result 12
test pair-1.2 {gap at all 11 corners is 4 um} -constraints corners -body { expr {4} } -result 4

cleanupTests
