# ------------------------------------------------------------------------------
# ring.test    guard-ring check on small cases and the real cell
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root layout check_ring.py]
set cases [file join $root build tests ring]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file delete -force $cases
file mkdir $cases

# ---------------------------------------------------------------- helpers

# exit code and 'guard ring:' line of one check run
proc ring {args} {
    set rc 0
    if {[catch {exec $::python $::check {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    if {[regexp -line {^guard ring: .*$} $out line]} { set out $line }
    return "$rc $out"
}

proc case {name} { file join $::cases $name.gds }

proc write_bytes {path bytes} {
    set f [open $path wb]
    puts -nonewline $f $bytes
    close $f
}

# fixed-seed random bytes
proc random_bytes {n} {
    expr {srand(130)}
    set b {}
    for {set i 0} {$i < $n} {incr i} { lappend b [expr {int(rand() * 256)}] }
    return [binary format c* $b]
}

# ---------------------------------------------------------------- cases

test ring-0.1 {make_cases.py writes the 17 GDS cases into build/tests/ring} -body {
    exec $python [file join $root tests cases ring make_cases.py] $cases
} -result "make_cases.py: wrote 17 cases to $cases"

# rings that pass
test ring-1.1 {closed ring (one polygon with a hole, 12 x 8 um) around two gates: PASS} -body {
    ring [case closed] pair
} -result {0 guard ring: PASS: 2 gate regions (poly AND diff) inside one closed p+ tap ring, outer size 12.000 x 8.000 um}

test ring-1.2 {ring of four tap rectangles that only abut at seams merges closed: PASS} -body {
    ring [case seam] pair
} -result {0 guard ring: PASS: 2 gate regions (poly AND diff) inside one closed p+ tap ring, outer size 12.000 x 8.000 um}

test ring-1.3 {gates drawn in a child cell placed twice are found in the flattened cell: PASS} -body {
    ring [case hierarchy] pair
} -result {0 guard ring: PASS: 2 gate regions (poly AND diff) inside one closed p+ tap ring, outer size 12.000 x 8.000 um}

test ring-1.4 {ring with a tap bar between the two gates (one tap polygon, two holes): PASS} -body {
    ring [case crossbar] pair
} -result {0 guard ring: PASS: 2 gate regions (poly AND diff) inside one closed p+ tap ring, outer size 12.000 x 8.000 um}

test ring-1.5 {inner ring around one gate, outer 20 x 12 um ring around both: PASS on the outer ring} -body {
    ring [case nested] pair
} -result {0 guard ring: PASS: 2 gate regions (poly AND diff) inside one closed p+ tap ring, outer size 20.000 x 12.000 um}

# rings that fail
test ring-2.1 {ring with a 0.3 um gap in its top side has no hole: FAIL} -body {
    ring [case gap_0p300] pair
} -match glob -result {1 guard ring: FAIL: *no closed ring (no hole)*}

test ring-2.2 {ring with a 0.005 um gap (one database unit) has no hole: FAIL} -body {
    ring [case gap_0p005] pair
} -match glob -result {1 guard ring: FAIL: *no closed ring (no hole)*}

test ring-2.3 {ring with a 0.001 um gap in a GDS of 0.001 um unit, as Magic writes: FAIL} -body {
    ring [case gap_0p001] pair
} -match glob -result {1 guard ring: FAIL: *no closed ring (no hole)*}

test ring-2.4 {ring whose two halves touch only at corner points is not closed: FAIL} -body {
    ring [case corner_kiss] pair
} -match glob -result {1 guard ring: FAIL: *no closed ring (no hole)*}

test ring-2.5 {gates and no tap at all: FAIL} -body {
    ring [case no_tap] pair
} -result {1 guard ring: FAIL: no tap 65/44 in cell pair}

test ring-2.6 {closed ring with a third gate outside it: FAIL, names the gate's place} -body {
    ring [case outside] pair
} -result {1 guard ring: FAIL: gate regions outside the ring: 1 of 3; one is centred at (15.500, 4.000) um}

test ring-2.7 {each gate in a ring of its own, none around both: FAIL} -body {
    ring [case two_rings] pair
} -result {1 guard ring: FAIL: the 2 gate regions lie in different rings; one ring holds at most 1}

test ring-2.8 {closed ring and no gate in the cell: FAIL} -body {
    ring [case no_device] pair
} -match glob -result {1 guard ring: FAIL: no MOS gate region *}

test ring-2.9 {closed ring of n+ tap (nsdm 93/44, no psdm) is no substrate guard ring: FAIL} -body {
    ring [case ntap] pair
} -match glob -result {1 guard ring: FAIL: no p+ substrate tap:*}

test ring-2.10 {closed ring of p+ tap inside an n-well is no substrate guard ring: FAIL} -body {
    ring [case ptap_in_nwell] pair
} -match glob -result {1 guard ring: FAIL: no p+ substrate tap:*}

# inputs the check cannot read
test ring-3.1 {file of 4096 random bytes: FAIL, not a GDSII stream} -body {
    write_bytes [case random] [random_bytes 4096]
    ring [case random] pair
} -match glob -result {2 guard ring: FAIL: * is not a GDSII stream *}

test ring-3.2 {GDS HEADER record followed by 4096 random bytes: FAIL, cannot read} -body {
    write_bytes [case header_random] "\x00\x06\x00\x02\x02\x58[random_bytes 4096]"
    ring [case header_random] pair
} -match glob -result {2 guard ring: FAIL: cannot read *}

test ring-3.3 {passing case cut to its first 300 bytes: FAIL, cannot read} -body {
    set f [open [case closed] rb]
    set head [read $f 300]
    close $f
    write_bytes [case truncated] $head
    ring [case truncated] pair
} -match glob -result {2 guard ring: FAIL: cannot read *}

test ring-3.4 {empty file: FAIL, not a GDSII stream} -body {
    write_bytes [case empty] {}
    ring [case empty] pair
} -match glob -result {2 guard ring: FAIL: * is not a GDSII stream *}

test ring-3.5 {missing file: FAIL, cannot open} -body {
    ring [case no_such_file] pair
} -match glob -result {2 guard ring: FAIL: cannot open *No such file or directory}

test ring-3.6 {wrong cell name in a passing case: FAIL, no such cell} -body {
    ring [case closed] pair_x
} -match glob -result {2 guard ring: FAIL: no cell pair_x in *}

test ring-3.7 {no arguments: FAIL with the usage line} -body {
    ring
} -result {2 guard ring: FAIL: usage: check_ring.py GDS CELL}

test ring-3.8 {three arguments: FAIL with the usage line} -body {
    ring [case closed] pair extra
} -result {2 guard ring: FAIL: usage: check_ring.py GDS CELL}

test ring-3.9 {--help prints the usage and the rule, exit 0} -body {
    set out [exec $::python $::check --help]
    list [string match "usage: check_ring.py GDS CELL*" $out] [regexp {Not checked: the ring's width} $out]
} -result {1 1}

# Known limits, which the check passes. In a Magic layout the first cannot occur: ndiff
# painted over psd replaces it and cuts the ring (tried with Magic 8.3.629, sky130A.magicrc).
# The second is caught by Magic DRC rule diff/tap.1 (width of *psd >= 0.150 um, sky130A.tech).
test ring-4.1 {known limit: diff that runs across a closed ring (overlapping the tap) still PASSes} -body {
    ring [case limit_diff_across] pair
} -match glob -result {0 guard ring: PASS: 2 gate regions *}

test ring-4.2 {known limit: a ring 0.005 um wide (below the 0.150 um tap width) still PASSes} -body {
    ring [case limit_thin_ring] pair
} -match glob -result {0 guard ring: PASS: 2 gate regions *}

# ---------------------------------------------------------------- real cell
test ring-8.1 {readout_pair in build/layout/readout_pair.gds: PASS (make layout must run first)} -body {
    set gds [file join $root build layout readout_pair.gds]
    if {![file exists $gds]} {
        error "build/layout/readout_pair.gds is missing: `make layout` must run first"
    }
    ring $gds readout_pair
} -match glob -result {0 guard ring: PASS: *}

cleanupTests
