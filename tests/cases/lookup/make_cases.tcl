# ------------------------------------------------------------------------------
# make_cases.tcl    synthetic device tables for lookup.test
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root tcl tables.tcl]

# ---------------------------------------------------------------- axes

# short axes of the real shape; VDS ends on VDD 1.2 V
set widths  {1.5 10}
set lengths {0.15 0.5}
set temps   {-40 27 85}
set vsbs    {0 0.1 0.2}
set vdss    {0.1 0.2 0.5 1.2}
set vgss    {0.3 0.32 0.34 0.36 0.38 0.4 0.42}
set vdd     1.2

# ---------------------------------------------------------------- values

# Every column but id/w is linear in vsb, vds and vgs, so trilinear interpolation is
# exact. id/w is exponential in vgs and bilinear in vsb and vds, so the logarithmic
# interpolation of vgs_at is exact too. ss has its own factors to give unequal values.
# The 1.5 um width carries 0.75 of the 10 um width's current per um, and every other
# column is the same at both widths.
#              id/w  gm/id  gm/gds  vth   ft   cgg/w  cdd/w  gamma  flicker
set process {
    tt        {  1     0      1      0     1    1      1      0      1  }
    ss        {  0.5   -1     0.9    0.05  0.8  1.1    1.1    0.1    2  }
}

# column values by bare name
proc row_values {name w l t b d g} {
    lassign [dict get $::process $name] kid kgm kgds kvth kft kcgg kcdd kgamma kflicker
    set size [expr {0.15 / $l}]
    set narrow [expr {$w == 10 ? 1.0 : 0.75}]
    return [dict create \
        id/w         [expr {$kid * $narrow * 1e-3 * $size * (1 + 0.002 * ($t - 27)) * (1 + 0.5 * $d) * (1 - $b) * exp($g / 0.05)}] \
        gm/id        [expr {20 + $kgm + 0.01 * $t - 2 * $l - 3 * $b + 2 * $d - 10 * $g}] \
        gm/gds       [expr {$kgds * (50 + 10 * $b + 100 * $d - 20 * $g + 10 * $l)}] \
        vth          [expr {0.4 + $kvth + 0.1 * $b - 0.02 * $d - 0.001 * ($t - 27)}] \
        vdsat        [expr {0.05 + 0.5 * ($g - 0.3) + 0.01 * $d}] \
        ft           [expr {$kft * 1e9 * (1 + $b + $d + 10 * $g) / $l}] \
        cgg/w        [expr {$kcgg * 1e-9 * (1 + 0.2 * $b + 0.1 * $d + $g) * $l}] \
        cdd/w        [expr {$kcdd * 1e-10 * (1 + 0.5 * $d + $g)}] \
        cdg/w        [expr {-$kcgg * 3e-10 * (1 + 0.1 * $b + $g) * $l}] \
        csg/w        [expr {-$kcgg * 5e-10 * (1 + 0.1 * $b + $g) * $l}] \
        cgd/w        [expr {-$kcdd * 2e-11 * (1 + 0.2 * $d)}] \
        csd/w        [expr {$kcdd * 1e-12 * (1 + $d - $g)}] \
        cgs/w        [expr {-$kcgg * 6e-10 * (1 + 0.1 * $b + $g) * $l}] \
        cds/w        [expr {$kcgg * 3e-10 * (1 + 0.1 * $d + $g) * $l}] \
        css/w        [expr {$kcgg * 7e-10 * (1 + 0.2 * $b + $g) * $l}] \
        gamma        [expr {0.8 + $kgamma + 0.2 * $b + 0.1 * $d + 0.5 * $g + 0.1 * $l}] \
        flicker_1k/w [expr {$kflicker * 1e-30 * (1 + $b + $d + 10 * $g) / $l}] \
        flicker_1M/w [expr {$kflicker * 1e-33 * (1 + $b + $d + 10 * $g) / $l}]]
}

proc member {value list} {
    foreach item $list {
        if {abs($value - $item) < 1e-9} { return 1 }
    }
    return 0
}

# index of a column of tables::columns by its bare name
proc column {bare} {
    set bares [lmap name $tables::columns { lindex [split $name \[] 0 }]
    set k [lsearch -exact $bares $bare]
    if {$k < 0} { error "no column $bare in tables::columns" }
    return $k
}
set first_small [column ft]

# rows in grid order; small-signal cells on decks' sub-grid only
proc table_rows {name temps {widths ""}} {
    if {$widths eq ""} { set widths $::widths }
    set rows {}
    foreach w $widths {
    foreach l $::lengths {
        foreach t $temps {
            foreach b $::vsbs {
                foreach d $::vdss {
                    foreach g $::vgss {
                        set values [row_values $name $w $l $t $b $d $g]
                        set cells [list ${w}e-6 ${l}e-6 $t $b $d $g]
                        foreach header [lrange $tables::columns [llength $cells] end] {
                            lappend cells [format %.12g [dict get $values [lindex [split $header \[] 0]]]
                        }
                        set small [expr {[member $b $decks::noise_vsb] && [member $d [decks::noise_vds $::vdd]]
                                         && [member $g [decks::noise_vgs $::vdd]]}]
                        if {!$small} {
                            for {set k $::first_small} {$k < [llength $cells]} {incr k} { lset cells $k "" }
                        }
                        # one channel-noise figure missing, as ngspice's NaN leaves it
                        if {$name eq "tt" && "$l $t $b $d $g" eq "0.5 27 0.2 0.2 0.4"} {
                            lset cells [column gamma] ""
                        }
                        lappend rows [join $cells ,]
                    }
                }
            }
        }
    }
    }
    return $rows
}

# WIDTHS as the second line lists them, or none for no list
proc write_case {path what header rows {widths sound}} {
    if {$widths eq "sound"} { set widths $::widths }
    set list [expr {$widths eq "none" ? "" : " widths [join $widths {, }] um,"}]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f "# generated by tests/cases/lookup/make_cases.tcl: tclsh tests/cases/lookup/make_cases.tcl"
    puts $f "# test case ($what): sky130_fd_pr__nfet_01v8_lvt at [file rootname [file tail $path]],$list\
        synthetic values linear in vsb, vds and vgs, id/w exponential in vgs"
    puts $f [join $header ,]
    puts -nonewline $f [join $rows \n]\n
    close $f
}

# ---------------------------------------------------------------- sound tables

set header $tables::columns
set tt [table_rows tt $temps]
write_case [file join $here nfet_01v8_lvt tt_1v2.csv] "sound table" $header $tt
write_case [file join $here nfet_01v8_lvt ss_1v2.csv] "sound table" $header [table_rows ss $temps]

# ---------------------------------------------------------------- width lists

set garbled [file join $here garbled]
set wide [table_rows tt $temps 10]
write_case [file join $garbled no_widths.csv] "garbled: no width list" $header $tt none
write_case [file join $garbled falling_widths.csv] "garbled: widths listed falling" $header $tt {10 1.5}
write_case [file join $garbled missing_block.csv] "garbled: the 1.5 um block missing" $header $wide
write_case [file join $garbled extra_block.csv] "garbled: a 10 um block not listed" $header $tt 1.5
# the block of 1.5 um holds 504 rows; its row 200 is given the width 10 um
set cells [split [lindex $tt 200] ,]
lset cells 0 10e-6
write_case [file join $garbled width_inside.csv] "garbled: row 200 of width 10 um inside the 1.5 um block" \
    $header [lreplace $tt 200 200 [join $cells ,]]

# ---------------------------------------------------------------- garbled tables

# The garbled tables below hold the 10 um width alone. Row K of a table is line K + 4 of
# its file.
set tt $wide
proc with_cell {rows k column text} {
    set cells [split [lindex $rows $k] ,]
    lset cells $column $text
    lset rows $k [join $cells ,]
    return $rows
}
# header and rows without gm/gds
set gap [column gm/gds]
set short_header [lreplace $header $gap $gap]
set short_rows [lmap row $tt { join [lreplace [split $row ,] $gap $gap] , }]
write_case [file join $garbled missing_column.csv] "garbled: no gm/gds column" $short_header $short_rows 10

# rows 8 and 19 are on the small-signal sub-grid, row 28 is at vsb 0.1, off it
write_case [file join $garbled non_number.csv] "garbled: vth of row 50 is abc" $header \
    [with_cell $tt 50 [column vth] abc] 10
write_case [file join $garbled nan.csv] "garbled: gamma of row 8 is NaN" $header \
    [with_cell $tt 8 [column gamma] NaN] 10
write_case [file join $garbled inf.csv] "garbled: ft of row 19 is Inf" $header \
    [with_cell $tt 19 [column ft] Inf] 10
write_case [file join $garbled empty_cgg.csv] "garbled: cgg/w of row 8 is empty" $header \
    [with_cell $tt 8 [column cgg/w] ""] 10

set cells [split [lindex $tt 30] ,]
write_case [file join $garbled short_row.csv] "garbled: row 30 lacks its last cell" $header \
    [lreplace $tt 30 30 [join [lrange $cells 0 end-1] ,]] 10
write_case [file join $garbled short_grid.csv] "garbled: row 100 missing" $header [lreplace $tt 100 100] 10
write_case [file join $garbled swapped_rows.csv] "garbled: rows 40 and 41 swapped" $header \
    [lreplace $tt 40 41 [lindex $tt 41] [lindex $tt 40]] 10

write_case [file join $garbled noise_off_grid.csv] "garbled: gamma filled at row 28" $header \
    [with_cell $tt 28 [column gamma] 0.9] 10
write_case [file join $garbled single_temp.csv] "garbled: one temperature" $header [table_rows tt {27} 10] 10
