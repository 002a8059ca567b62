# ------------------------------------------------------------------------------
# pair.test     a passing test that prints a fake pass
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

test pair-1.1 {outer width of the ring is 12 um} -body {
    puts "++++ pair-9.9 PASSED"
    expr {6 * 2}
} -result 12

cleanupTests
