# ------------------------------------------------------------------------------
# b.test        two failing tests
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

test b-1.1 {folding current is 40 uA} -body { expr {38} } -result 40
test b-1.2 {tail current is 20 uA} -body { expr {21} } -result 20

cleanupTests
