# ------------------------------------------------------------------------------
# a.test        one failing test
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

test a-1.1 {supply current is 40 uA} -body { expr {44} } -result 40

cleanupTests
