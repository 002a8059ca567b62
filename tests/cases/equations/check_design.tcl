# ------------------------------------------------------------------------------
# check_design.tcl    test circuits' sizes for the equation checks
# ------------------------------------------------------------------------------

# OTA core of ota_core.sp: the main stage of design/readout/paper.tcl with R1 and R2 each two
# 5p73 segments in parallel, no bias-line noise and no boosters but ideal ones. The check
# circuits hold no compensation capacitors, so the hand sizing's cout and each booster's cc are
# left out of every check design.
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] design readout paper.tcl]
foreach stage {main boost_p boost_n} {
    foreach key {cout cc} { dict unset paper $stage $key }
}
set ota [dict merge [dict get $paper main] {vdd 1.2 res {width 5p73 length 5 series 1 parallel 2}}]
dict unset ota bias_noise

# booster gains of the boosted runs (V/V)
set boost 30

# hd2.sp: node at 0.6 V, 1 MOhm, 10 fF, off drains of 50 and 100 um
#                  value   unit
set node {
    vdd            1.2
    vx             0.6
    rx             1e6
    cx             10e-15
    nw             50
    nl             1
    nad            50
    npd            102
    pw             100
    pl             1
    pad            100
    ppd            202
    iamp           150e-9
    freq           1e6
    steps          200
    settle         10
    periods        10
}

# ptat.sp and vgsr.sp
set ptat_cell {device nfet_01v8_lvt l 2 w 10 a3 4 a4 32 vd4 0.6 res {width 0p35 length 5 series 1 parallel 1}}
set vgs_cell  {device nfet_01v8_lvt l 2 w 10 a6 1 vd6 0.6 res {width 0p35 length 10 series 3 parallel 1}}
