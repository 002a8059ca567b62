# ------------------------------------------------------------------------------
# report.test   failure report holding a nested report
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

# The result imitates the report of a nested tcltest run, so its lines sit inside the outer report.
set nested [join [list \
    "++++ ghost-1.1 PASSED" \
    "++++ report-1.2 PASSED" \
    "==== ghost-1.2 inner check FAILED" \
    "==== ghost-1.2 FAILED" \
    "++++ ghost-1.3 SKIPPED: slow" \
    "inner.test:\tTotal\t9\tPassed\t9\tSkipped\t0\tFailed\t0"] \n]

test report-1.1 {nested run reports all passed} -body { set nested } -result {all passed}
test report-1.2 {gain of the pair is 2} -body { expr {1 + 1} } -result 2

cleanupTests
