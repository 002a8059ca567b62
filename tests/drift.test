# ------------------------------------------------------------------------------
# drift.test    resistor body drift and the bias_drift bench
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/bias_drift.tcl
set work  [file join $root build test-drift]
set cases [file join $root tests cases drift]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# the card template filled, the kit's values where MAP gives none
proc card_file {name map} {
    global cases work
    set fill [dict merge {
        @NAME@ res_xhigh_po  @CARD@ resbody  @TC1@ {{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}}
        @TNOM@ {tnom = 25}   @LEFF@ {leff = {l-0.0592}}
    } $map]
    set path [file join $work $name.spice]
    tables::write_file $path [string map $fill [read_text [file join $cases card.spice]]]
    return $path
}

# values of the lines 'name = value' of a log or a bench's output, by name
proc printed {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] { dict set values $name $value }
    return $values
}

# parameters without the places that give them
proc values_of {params} {
    return [dict map {name defs} $params { lmap def $defs { lindex $def 0 } }]
}

proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# header of a corner as signoff writes it
proc header_file {name process passive} {
    global work
    set path [file join $work $name.spice]
    set text "* $name of drift.test\n[decks::section $process $passive $passive]\n"
    append text ".option seed=1\n.temp 27\n.param vdd=1.2\n"
    tables::write_file $path $text
    return $path
}

# Runs the bench in its own folder; returns {exit-code output}.
proc run_bench {name header netlist} {
    global root work
    set dir [file join $work $name]
    file mkdir $dir
    set code [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$dir SIGNOFF_CORNER=$name \
            [info nameofexecutable] [file join $root benches bias_drift.tcl] 2>@1
    } out options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status end] : "none ($status)"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# the toy cell with the replacements of MAP
proc cell_file {name map} {
    global cases work
    set path [file join $work $name.spice]
    tables::write_file $path [string map $map [read_text [file join $cases readout_bias.spice]]]
    return $path
}

# ---------------------------------------------------------------- card

# tc1 = -1.47e-3 - 5e-7 rs with rs 2000 at the nominal passives and 2300 at the high ones
test card-tc1-tt {tc1 of the card at tt, typical passives} -body {
    format %.6e [decks::spice_value [dict get [decks::res_card] tc1] {} [decks::section_params tt] tc1]
} -result -2.470000e-03

test card-tc1-ss-high {tc1 of the card at ss, high passives} -body {
    format %.6e [decks::spice_value [dict get [decks::res_card] tc1] {} [decks::section_params ss high high] tc1]
} -result -2.620000e-03

test card-tc1-tt-after {the three-part cache keeps tt apart from ss high} -body {
    format %.6e [decks::spice_value [dict get [decks::res_card] tc1] {} [decks::section_params tt] tc1]
} -result -2.470000e-03

test card-gauss {gauss gives its nominal, as agauss} -body {
    decks::spice_value {2000 + 0*gauss(0, 0.04, 1) + gauss(5, 0.1, 1)} {} {} gauss
} -result 2005.0

test card-terms {tc2, tnom and leff of the card} -body {
    set card [decks::res_card]
    list [dict get $card tc2] [dict get $card tnom] [string trim [dict get $card leff] "{}"]
} -result {2.7e-6 25 l-0.0592}

# f = 1 + tc1 dT + tc2 dT^2 from tnom 25 C: 85 C is 1 - 0.1482 + 0.00972, -40 C is
# 1 + 0.16055 + 0.0114075
test factor-85 {the body's factor at 85 C, tt} -body {
    format %.6f [decks::res_drift [decks::section_params tt] 85]
} -result 0.861520

test factor-m40 {the body's factor at -40 C, tt} -body {
    expr {abs([decks::res_drift [decks::section_params tt] -40] - 1.1719575) < 1e-9}
} -result 1

test factor-ss-high {at the high passives tc1 is -2.62e-3: 1 - 0.1572 + 0.00972 at 85 C} -body {
    format %.6f [decks::res_drift [decks::section_params ss high high] 85]
} -result 0.852520

test factor-tnom {the factor is 1 at tnom} -body {
    decks::res_drift [decks::section_params tt] 25
} -result 1.0

# ---------------------------------------------------------------- header parameters

test header-section {a signoff-like header reads as its section, with vdd} -body {
    set text "* tt_27\n[decks::section ss high high]\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
    set params [decks::header_params $text]
    list [decks::spice_value sw_sky130_fd_pr__res_xhigh_po_rs {} $params rs] \
        [decks::spice_value vdd {} $params vdd] \
        [expr {[values_of [dict remove $params vdd]] eq [values_of [decks::section_params ss high high]]}]
} -result {2300.0 1.2 1}

test header-quoted {an include in quotes is read, as signoff writes spice.include} -body {
    set path [file join $work params.spice]
    tables::write_file $path "* parameters of header-quoted\n.param rs_case = {2*half}\n.param half = 1000\n"
    decks::spice_value rs_case {} [decks::header_params ".include \"$path\"\n.temp 27\n"] rs_case
} -result 2000.0

test header-lib {a .lib line is refused} -body {
    decks::header_params ".lib [decks::kit_lib] tt\n.temp 27\n" case
} -returnCodes error -match glob -result {case: '.lib *sky130.lib.spice tt' is not read, only .include and .param}

test header-missing {an included file that is not there is refused} -body {
    decks::header_params ".include /nonexistent/nokit.spice\n"
} -returnCodes error -result {no kit file /nonexistent/nokit.spice}

# ---------------------------------------------------------------- refusals of the card

test card-template {the template as the kit gives the kit's factor} -body {
    format %.6f [decks::res_drift [decks::section_params tt] 85 [card_file kit {}]]
} -result 0.861520

test refuse-subckt {a model file without the subcircuit} -body {
    decks::res_card [card_file no_subckt {@NAME@ res_high_po}]
} -returnCodes error -match glob -result {*no_subckt.spice: no subcircuit sky130_fd_pr__res_xhigh_po}

test refuse-card {a model file without the card resbody} -body {
    decks::res_card [card_file no_card {@CARD@ resbulk}]
} -returnCodes error -match glob -result {*no_card.spice: sky130_fd_pr__res_xhigh_po: 0 model cards resbody where one is expected}

test refuse-tnom {a card without tnom} -body {
    decks::res_card [card_file no_tnom {@TNOM@ {}}]
} -returnCodes error -match glob -result {*no_tnom.spice: sky130_fd_pr__res_xhigh_po: the card resbody gives no tnom}

test refuse-tc1 {a garbled tc1} -body {
    decks::res_drift [decks::section_params tt] 85 [card_file garbled_tc1 {@TC1@ {{-1.47e-3-5e-7*}}}]
} -returnCodes error -result {tc1 of the card resbody: garbled expression '-1.47e-3-5e-7*'}

test refuse-tc1-name {a tc1 of a name the section lacks} -body {
    decks::res_drift [decks::section_params tt] 85 [card_file nokit_tc1 {@TC1@ {{-5e-7*sw_nokit_rs}}}]
} -returnCodes error -result {tc1 of the card resbody: no parameter sw_nokit_rs in the kit's section}

test refuse-leff {a subcircuit without leff} -body {
    decks::res_card [card_file no_leff {@LEFF@ {lbody = {l-0.0592}}}]
} -returnCodes error -match glob -result {*no_leff.spice: sky130_fd_pr__res_xhigh_po: leff is given 0 times where once is expected}

test refuse-leff-scaled {a leff that is not l minus a constant} -body {
    decks::body_length 20 1.1 [card_file leff_scaled {@LEFF@ {leff = {1.02*l-0.0592}}}]
} -returnCodes error -result {leff of res_xhigh_po, '1.02*l-0.0592', is not l minus a constant}

test refuse-leff-square {a leff that meets l minus a constant at L but not at the new length} -body {
    decks::body_length 20 1.1 [card_file leff_square {@LEFF@ {leff = {l*l/20-0.0592}}}]
} -returnCodes error -result {leff of res_xhigh_po, 'l*l/20-0.0592', is not l minus a constant}

test refuse-leff-width {a leff of the width} -body {
    decks::body_length 20 1.1 [card_file leff_width {@LEFF@ {leff = {l-0.1*w}}}]
} -returnCodes error -result {leff of res_xhigh_po, 'l-0.1*w', is not l minus a constant: leff of res_xhigh_po: no parameter w in the kit's section}

test refuse-process {an unknown process} -body {
    decks::section_params nokit
} -returnCodes error -result {unknown process 'nokit' (known: tt, ss, ff, sf, fs)}

test refuse-temp {a temperature that is no number} -body {
    decks::res_drift [decks::section_params tt] 85C
} -returnCodes error -result {temperature '85C' is no number}

test refuse-factor {a body factor that is not positive} -body {
    decks::body_length 20 0
} -returnCodes error -result {body factor '0' is no positive number}

test refuse-short {a length not above the offset} -body {
    decks::body_length 0.05 1.1
} -returnCodes error -result {leff of res_xhigh_po: length 0.05 um is not above the offset 0.0592 um}

# ---------------------------------------------------------------- second simulations

# ngspice applies tc1, tc2 and tnom to a plain resistor of a model card, so one carrying the
# card's evaluated terms must drift by the factor.
set params [decks::section_params tt]
set card   [decks::res_card]
foreach key {tc1 tc2 tnom} {
    set term($key) [format %.10g [decks::spice_value [dict get $card $key] {} $params $key]]
}
set deck "* plain resistor with the terms of the card resbody at tt (tests/drift.test)\n"
append deck "vr a 0 1\nr1 a 0 1k rcard\n.model rcard r tc1=$term(tc1) tc2=$term(tc2) tnom=$term(tnom)\n"
append deck ".control\n"
foreach temp {-40 85} {
    set name r_[bias_drift::tag $temp]
    append deck "option temp=$temp\ndestroy all\nop\nlet $name = 1 / abs(i(vr))\nprint $name\n"
}
append deck "echo \"tables deck done\"\n.endc\n.end\n"
set plain [printed [tables::ngspice [file join $work plain] $deck]]

test plain-m40 {a plain resistor of the card's terms at -40 C against the factor} -body {
    expr {[relative [dict get $plain r_m40] [expr {1e3 * [decks::res_drift $params -40]}]] < 1e-6}
} -result 1

test plain-85 {a plain resistor of the card's terms at 85 C against the factor} -body {
    expr {[relative [dict get $plain r_85] [expr {1e3 * [decks::res_drift $params 85]}]] < 1e-6}
} -result 1

# The kit's res_xhigh_po_0p35 at L 20 um and at body_length(20, 1.1) in one op at 27 C. Both
# have the same heads, so R(l') - R(l) must be 0.1 of the body R(l) - 2 Rhead. ngspice gives
# each head's resistance at its tnom 25 C; the card reshead (tc1 -4.3e-4, tc2 -1.3e-5) makes
# that 0.999088 of it at 27 C. Ignoring the heads or the 0.0592 um offset of leff would each
# move the difference by more than 1e-3 of it; the body's voltage term at 0.1 V moves it by
# about 1e-6.
set long [decks::body_length 20 1.1]
set deck "* res_xhigh_po_0p35 at L 20 um and at the body length of factor 1.1 (tests/drift.test)\n"
append deck "[decks::section tt]\n.temp 27\nvr rt 0 0.1\n"
append deck "xr1 rt s1 0 sky130_fd_pr__res_xhigh_po_0p35 l=20\nv1 s1 0 0\n"
append deck "xr2 rt s2 0 sky130_fd_pr__res_xhigh_po_0p35 l=[format %.6f $long]\nv2 s2 0 0\n"
append deck ".control\nop\nlet r1 = 0.1 / abs(i(v1))\nlet r2 = 0.1 / abs(i(v2))\n"
append deck "let heads = @r.xr1.x0.rend1\[resistance\] + @r.xr1.x0.rend2\[resistance\]\n"
append deck "print r1 r2 heads\necho \"tables deck done\"\n.endc\n.end\n"
set lengths [printed [tables::ngspice [file join $work length] $deck]]

test length-body {the body at body_length(20, 1.1) is 1.1 times the body at 20 um} -body {
    set heads [expr {[dict get $lengths heads] * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]
    set body  [expr {[dict get $lengths r1] - $heads}]
    expr {[relative [expr {[dict get $lengths r2] - [dict get $lengths r1]}] [expr {0.1 * $body}]] < 1e-5}
} -result 1

test length-value {body_length(20, 1.1) is 0.0592 + 1.1 (20 - 0.0592)} -body {
    format %.6f $long
} -result 21.994080

# ---------------------------------------------------------------- bench figures

# currents (uA) by temperature rising with it, and the same falling
set rising  {-40 4.0 -15 4.2 10 4.4 27 4.5 60 4.8 85 5.0}
set falling {-40 5.0 -15 4.8 10 4.5 27 4.5 60 4.2 85 4.0}
set unit    {-40 1.2 85 0.86}

test figures-rising {spread and slope of currents rising with temperature} -body {
    set out [bias_drift::figures $rising $rising $unit]
    lmap name {drift_pct slope_drift_pct raw_drift_pct slope_raw_pct factor_m40 factor_85} {
        format %.4f [dict get $out $name]
    }
} -result {22.2222 22.2222 22.2222 22.2222 1.2000 0.8600}

test figures-falling {the spread keeps its sign and the slope turns when the currents fall} -body {
    set out [bias_drift::figures $rising $falling $unit]
    lmap name {drift_pct slope_drift_pct raw_drift_pct slope_raw_pct} { format %.4f [dict get $out $name] }
} -result {22.2222 -22.2222 22.2222 22.2222}

test figures-peak {a peak inside the range sets the spread, not the ends} -body {
    set peak {-40 4.0 -15 4.4 10 6.0 27 4.5 60 4.4 85 4.0}
    format %.4f [dict get [bias_drift::figures $peak $rising $unit] raw_drift_pct]
} -result 44.4444

test figures-names {every figure by name, in order} -body {
    dict keys [bias_drift::figures $rising $rising $unit]
} -result [list \
    isum_drift_m40_ua isum_raw_m40_ua isum_drift_m15_ua isum_raw_m15_ua isum_drift_10_ua isum_raw_10_ua \
    isum_drift_27_ua isum_raw_27_ua isum_drift_60_ua isum_raw_60_ua isum_drift_85_ua isum_raw_85_ua \
    drift_pct raw_drift_pct slope_drift_pct slope_raw_pct factor_m40 factor_85]

test figures-floor-above {a current just above 10 % of its 27 C value passes} -body {
    set low [dict replace $rising 60 0.4501]
    format %.4f [dict get [bias_drift::figures $rising $low $unit] isum_drift_60_ua]
} -result 0.4501

test figures-floor-below {a current just under 10 % of its 27 C value fails} -body {
    bias_drift::figures $rising [dict replace $rising 60 0.4499] $unit
} -returnCodes error -result {the drift summed current at 60 C, 0.4499 uA, is under 10 % of its 27 C value 4.5 uA}

test figures-floor-raw {the raw set has its own floor} -body {
    bias_drift::figures [dict replace $rising -40 0.0] $rising $unit
} -returnCodes error -result {the raw summed current at -40 C, 0.0 uA, is under 10 % of its 27 C value 4.5 uA}

test figures-middle {a summed current at 27 C that is not positive fails} -body {
    bias_drift::figures $rising [dict replace $rising 27 -1e-6] $unit
} -returnCodes error -result {the drift summed current at 27 C is not positive (-1e-6 uA)}

test figures-missing {a missing temperature fails} -body {
    bias_drift::figures $rising [dict remove $rising 10] $unit
} -returnCodes error -result {no drift summed current at 10 C}

# ---------------------------------------------------------------- bench runs

set cell      [file join $cases readout_bias.spice]
set tt_header [header_file tt_27 tt typical]
lassign [run_bench tt $tt_header $cell] tt_code tt_out
set tt_figures [printed $tt_out]
set names [dict keys [bias_drift::figures $rising $rising $unit]]

test bench-tt {the bench prints every figure at tt, each a number} -body {
    list $tt_code [lmap name $names {
        expr {[dict exists $tt_figures $name] && [tables::finite [dict get $tt_figures $name]]}
    }]
} -result [list 0 [lrepeat 18 1]]

test bench-tt-factors {the bench's factors are the card's at tt} -body {
    list [dict get $tt_figures factor_m40] [dict get $tt_figures factor_85]
} -result {1.17196 0.86152}

# The body's resistance falls by 100 (f(-40) - f(85)) / f(27) = 31.2 % of its 27 C value
# from -40 to 85 C, and the diode's current follows its resistor but for the diode's own
# voltage, so the drift figure exceeds the raw one by somewhat less than that.
test bench-tt-drift {the drift figure exceeds the raw one by about the resistor's drift} -body {
    set resistor [expr {100 * ([dict get $tt_figures factor_m40] - [dict get $tt_figures factor_85])
        / [decks::res_drift [decks::section_params tt] 27]}]
    set excess [expr {[dict get $tt_figures drift_pct] - [dict get $tt_figures raw_drift_pct]}]
    list [expr {$excess > 0.7 * $resistor}] [expr {$excess < 1.1 * $resistor}] \
        [expr {[dict get $tt_figures slope_drift_pct] > [dict get $tt_figures slope_raw_pct]}]
} -result {1 1 1}

test bench-tt-length {the drift copy of 85 C holds the body length of the factor} -body {
    regexp -line {^XR1 .* l=(\S+) } [read_text [file join $work tt drift_85 cells.spice]] -> length
    set length
} -result [format %.6f [decks::body_length 20 [decks::res_drift [decks::section_params tt] 85]]]

test bench-ss-high {at the high passives the bench's factor is the high card's} -body {
    lassign [run_bench ss_high [header_file ss_85 ss high] $cell] code out
    list $code [dict get [printed $out] factor_85]
} -result {0 0.85252}

test bench-no-resistor {a netlist without res_xhigh_po fails} -body {
    set map {{XR1 vdd g vss sky130_fd_pr__res_xhigh_po_0p35 L=20} {R0 vdd g 147k}}
    run_bench no_resistor $tt_header [cell_file no_resistor $map]
} -result {1 {bias_drift: the netlist holds no res_xhigh_po instance}}

test bench-no-cell {a netlist without readout_bias fails} -body {
    run_bench no_cell $tt_header [cell_file no_cell {{.subckt readout_bias} {.subckt readout_other}}]
} -result {1 {bias_drift: the netlist defines readout_bias 0 times where once is expected}}

test bench-ports {a readout_bias of eleven ports fails} -body {
    run_bench ports $tt_header [cell_file ports {{+ bn_cas} {}}]
} -result {1 {bias_drift: netlist line 5: readout_bias has 11 ports, not 12}}

test bench-length {an L the bench can't read fails} -body {
    run_bench length $tt_header [cell_file length {L=20 L={lr}}]
} -result {1 {bias_drift: netlist line 7: the L '{lr}' of XR1 is not read}}

test bench-temp {a header without .temp fails} -body {
    set header [file join $work no_temp.spice]
    tables::write_file $header [string map {".temp 27\n" ""} [read_text $tt_header]]
    run_bench no_temp $header $cell
} -result {1 {bias_drift: the header has 0 .temp lines where one is expected}}

test bench-two-temps {a header of two .temp lines fails} -body {
    set header [file join $work two_temps.spice]
    tables::write_file $header "[read_text $tt_header].temp 85\n"
    run_bench two_temps $header $cell
} -result {1 {bias_drift: the header has 2 .temp lines where one is expected}}

test bench-no-diode {a cell without MNS fails on its ngspice error} -body {
    lassign [run_bench no_diode $tt_header [cell_file no_diode {XMNS XMD}]] code out
    list $code [string match {bias_drift: *ngspice.log:*} $out] [printed $out]
} -result {1 1 {}}

cleanupTests
