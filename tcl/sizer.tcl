# ------------------------------------------------------------------------------
# sizer.tcl    command line of the sizing tool
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]

set help {Usage: tclsh tcl/sizer.tcl tables [--corner CORNER [--part PART]] [--out DIR]
       tclsh tcl/sizer.tcl check-tables [--out DIR]
       tclsh tcl/sizer.tcl paper [--design FILE] [--tables DIR] [--limits FILE]
       tclsh tcl/sizer.tcl size [--spec FILE] [--tables DIR] [--out DIR] [--design FILE]
                                [--pending FILE] [--write]
       tclsh tcl/sizer.tcl --help

tables         runs the table decks of one corner (PROCESS_VDD, such as ss_1v08), or of
               all 15 one after another: one run a device, which writes
               DIR/DEVICE/CORNER.csv, and at 1.2 V the part passives, which writes
               DIR/res_xhigh_po, DIR/cap_mim_m3_1 and DIR/junctions PROCESS.csv.
               --part runs one of them (a device name or passives). One ngspice
               thread a run. Default DIR: build/tables.
check-tables   finds every table of DIR, checks that each device table holds its
               device's widths, and checks the senses of the sf and fs sections.
paper          the equation layer's figures of a hand sizing (default
               design/readout/paper.tcl) at the sign-off corners of the limits file
               (default signoff/readout.limits.toml), as markdown tables, with the
               binding rows judged. Stops with the device named where a device has
               less than the 50 mV saturation margin.
size           sizes the amplifier against the binding rows of the specification
               (default signoff/readout.limits.toml) with 10 % of margin at every
               corner, from the topology, voltages and seed sizes of the design file
               (default design/readout/paper.tcl), and writes DIR/sizes.tcl and the
               report DIR/sizing.md (default DIR: build/sizing). Stops with the
               device and corner named where the seed has no headroom. With
               --write it draws the schematics by design/readout/draw.tcl, writes
               every size into them through xschem as DIR/CELL.sch, and reads each
               size back from the netlist of DIR/readout_ota.sch. Every device of the
               chosen design is then run by ngspice at its solved bias at every corner
               (DIR/fresh), and its drain current, gm and gds are held within 2, 3
               and 10 % of the sizer's; a group past a bound fails the run unless the
               pending file (default signoff/pending) lists it as
               misses:sizer:GROUP-CORNER, and a listed group that holds fails too.

Exit 0 on success, 1 when a run or a check fails (the file and line or the point
named), 2 on bad arguments.}

proc usage_error {message} {
    puts stderr "sizer.tcl: $message"
    puts stderr [lindex [split $::help \n] 0]
    exit 2
}

# options --name value of ALLOWED, and the bare --name of FLAGS, which read 1 when given
proc options {arguments allowed {out build/tables} {flags {}}} {
    set opt [dict create out $out tables build/tables design design/readout/paper.tcl \
                 limits signoff/readout.limits.toml spec signoff/readout.limits.toml pending signoff/pending]
    foreach flag $flags { dict set opt $flag 0 }
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        if {[regexp {^--([a-z]+)$} $key -> name] && $name in $flags} {
            dict set opt $name 1
            continue
        }
        set arguments [lassign $arguments value]
        if {![regexp {^--([a-z]+)$} $key -> name] || $name ni $allowed || $value eq ""} {
            usage_error "bad option '$key $value'"
        }
        dict set opt $name $value
    }
    return $opt
}

# ---------------------------------------------------------------- commands

proc command_tables {arguments} {
    set opt [options $arguments {corner part out}]
    set all [decks::corners]
    if {[dict exists $opt corner]} {
        set corner [dict get $opt corner]
        if {$corner ni $all} { usage_error "unknown corner '$corner' (known: [join $all {, }])" }
        set list [list $corner]
    } else {
        set list $all
    }
    if {[dict exists $opt part]} {
        if {![dict exists $opt corner]} { usage_error "--part needs --corner" }
        set part [dict get $opt part]
        if {$part ni [decks::parts $corner]} {
            usage_error "unknown part '$part' of $corner (known: [join [decks::parts $corner] {, }])"
        }
    }
    foreach corner $list {
        set n [expr {[lsearch -exact $all $corner] + 1}]
        set parts [expr {[dict exists $opt part] ? [list $part] : [decks::parts $corner]}]
        foreach part $parts {
            set start [clock milliseconds]
            if {[catch {tables::run_part $corner $part [dict get $opt out]} message]} {
                puts stderr "tables: corner $n of [llength $all] ($corner), $part failed: $message"
                exit 1
            }
            puts [format "tables: corner %d of %d (%s), %s written in %.1f s" $n [llength $all] $corner $part \
                [expr {([clock milliseconds] - $start) / 1000.0}]]
        }
    }
}

proc command_check {arguments} {
    set opt [options $arguments {out}]
    if {[catch {tables::check_set [dict get $opt out]} message]} {
        puts stderr "check-tables: $message"
        exit 1
    }
    puts "check-tables: $message"
}

proc command_paper {arguments} {
    set opt [options $arguments {design tables limits}]
    source [file join $::here readout.tcl]
    foreach key {design limits} {
        if {![file readable [dict get $opt $key]]} { usage_error "no $key file [dict get $opt $key]" }
    }
    if {[catch {
        equations::tables [dict get $opt tables]
        source [dict get $opt design]
        set spec [readout::spec [dict get $opt limits]]
        set rows [dict get $spec rows]
        set corners [dict get $spec corners]
        set results [dict create]
        foreach corner $corners {
            set figures [equations::amplifier $paper $corner]
            equations::check_headroom [dict get $figures slack] $corner
            dict set results [dict get $corner name] $figures
        }
    } message]} {
        puts stderr "paper: $message"
        exit 1
    }

    puts "# generated by tcl/sizer.tcl: tclsh tcl/sizer.tcl paper --design [dict get $opt design]"
    puts ""
    puts -nonewline [figure_tables $results [dict get $paper swing_low]]
    puts ""
    puts -nonewline [row_table $results $rows]
}

proc command_size {arguments} {
    set opt [options $arguments {spec tables out design pending} build/sizing {write}]
    source [file join $::here readout.tcl]
    source [file join $::here xschem.tcl]
    source [file join $::here netlist.tcl]
    source [file join $::here fresh.tcl]
    foreach key {design spec pending} {
        if {![file readable [dict get $opt $key]]} { usage_error "no $key file [dict get $opt $key]" }
    }
    set start [clock milliseconds]
    if {[catch {
        equations::tables [dict get $opt tables]
        source [dict get $opt design]
        set spec [readout::spec [dict get $opt spec]]
        set result [readout::size $paper $spec]
        dict set result bias [bias_predictions [dict get $result design] [dict get $spec corners]]
        dict set result follow [follow_figures [dict get $result design] $spec]
        set fresh [fresh::run [dict get $result design] [dict get $spec corners] [dict get $opt out]]
        set report [size_report $paper $spec $result $opt $fresh]
    } message]} {
        puts stderr "size: $message"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set out [dict get $opt out]
    file mkdir $out
    write_file [file join $out sizes.tcl] [sizes_text [dict get $result design] $opt]
    write_file [file join $out sizing.md] $report
    write_file [file join $out sizing_corners.csv] [corners_csv [dict get $result bias] $opt]
    puts [format "size: %d evaluations of one corner in %d rounds, %.1f s on one core; %s written" \
              [dict get $result count] [dict get $result rounds] $seconds [file join $out sizes.tcl]]
    if {[dict get $opt write]} {
        if {[catch {write_schematics [dict get $result design] $out} message]} {
            puts stderr "size: $message"
            exit 1
        }
        puts "size: $message"
    }

    # fresh runs against the pending rows
    set worst [fresh::worst $fresh]
    puts "size: fresh runs at [llength [dict get $spec corners]] corners in [file join $out fresh], worst errors\
        [join [lmap {figure entry} $worst { format "%s %s (%s side %s, %s)" [fresh::label $figure] \
            [fresh::percent [lindex $entry 0]] {*}[lrange $entry 1 end] }] {, }]"
    set corner_names [lmap corner [dict get $spec corners] { dict get $corner name }]
    if {[catch {fresh::read_pending [dict get $opt pending] [fresh::group_names $fresh] $corner_names} rows]} {
        puts stderr "size: $rows"
        exit 1
    }
    lassign [fresh::judge [fresh::misses $fresh] $rows [dict get $opt pending]] failed lines
    foreach line $lines { puts "size: $line" }
    if {$failed} {
        puts stderr "size: $failed failures of the fresh runs"
        exit 1
    }
}

# the bias row's bound on a cascode line against the sizer's (mV, signoff/readout.toml)
variable cascode_bound 20

# The cells that the sizer writes, in the order of their drawing, and their generator
set cells {readout_pair readout_boost_p readout_boost_n readout_ota readout_bias}
set generator design/readout/draw.tcl

# Draws the schematics for the design's topology into OUT/drawn, writes every size into them
# through xschem (setprop, saveas) as OUT/CELL.sch beside the symbols, then netlists the
# amplifier and reads every size back from the netlist.
proc write_schematics {design out} {
    set sizes [readout::schematic_sizes $design]
    dict set sizes readout_bias [bias::schematic_sizes [dict get $design bias]]
    set res [dict get $design main res]
    set core [dict get $design bias core]
    set drawn [file join $out drawn]
    file delete -force $drawn
    if {[catch {exec tclsh $::generator --parallel [dict get $res parallel] --res-width [dict get $res width] \
                    --ptat-series [dict get $core r1 series] --vgs-series [dict get $core r6 series] \
                    --out $drawn 2>@1} message]} {
        error "$::generator failed: $message"
    }

    # sizes through xschem
    foreach cell $::cells {
        set source [file join $drawn $cell.sch]
        set changes {}
        dict for {instance values} [dict get $sizes $cell] {
            set drawn_model [xschem::property $source $instance model]
            if {$drawn_model ne [dict get $values model]} {
                error "$source: $instance is drawn as $drawn_model, the design has [dict get $values model]"
            }
            dict for {key value} $values {
                if {$key ne "model"} { lappend changes $instance $key $value }
            }
        }
        xschem::write $source $changes [file join $out $cell.sch]
        file copy -force [file join $drawn $cell.sym] [file join $out $cell.sym]
    }

    # every size read back from the amplifier's and the bias cell's netlists
    set cells [dict create]
    foreach top {readout_ota readout_bias} {
        set cells [dict merge $cells [read_subckts [xschem::netlist [file join $out $top.sch] [file join $out netlist]]]]
    }
    set checked 0
    dict for {cell instances} $sizes {
        if {![dict exists $cells $cell]} { error "the netlists of readout_ota and readout_bias hold no subcircuit $cell" }
        dict for {instance values} $instances {
            set name X[string toupper $instance]
            if {![dict exists $cells $cell devices $name]} { error "the netlist's $cell holds no $name" }
            set device [dict get $cells $cell devices $name]
            if {[dict get $device model] ne "sky130_fd_pr__[dict get $values model]"} {
                error "the netlist's $cell $name is [dict get $device model], the design has [dict get $values model]"
            }
            dict for {key value} $values {
                if {$key eq "model"} { continue }
                set params [dict get $device params]
                if {![dict exists $params $key] || [dict get $params $key] ne $value} {
                    error "the netlist's $cell $name has [expr {[dict exists $params $key] ? "$key=[dict get $params $key]" : "no $key"}], $value was written"
                }
                incr checked
            }
        }
    }
    return "[llength $::cells] schematics written into $out, $checked sizes read back from the netlist"
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the chosen design as a Tcl file of the form of design/readout/paper.tcl
proc sizes_text {design opt} {
    set text "# ------------------------------------------------------------------------------\n"
    append text "# sizes.tcl    sizes of the read-out amplifier chosen by the sizer\n"
    append text "# ------------------------------------------------------------------------------\n"
    append text "# Generated by tcl/sizer.tcl: tclsh tcl/sizer.tcl size --spec [dict get $opt spec] --design [dict get $opt design]\n"
    append text "# Lengths and finger widths (w) in um, currents in A, voltages in V.\n\n"
    append text "set sizing \{\n"
    dict for {key value} $design {
        if {[llength $value] == 1} {
            append text [format "    %-11s %s\n" $key $value]
            continue
        }
        append text "\n    $key \{\n"
        dict for {inner entry} $value {
            if {$inner eq "stage"} { continue }
            append text [format "        %-8s %s\n" $inner [expr {[llength $entry] == 1 ? $entry : "\{$entry\}"}]]
        }
        append text "    \}\n"
    }
    append text "\}\n"
    return $text
}

# The report of a sizing: method and counts, sizes, figures at every corner with the margin of
# each row, the figures at 1.08 and 1.32 V, each planted fault's predicted figure, and the
# fresh runs of fresh::run where they are given.
proc size_report {seed spec result opt {fresh {}}} {
    set design [dict get $result design]
    set figures [dict get $result figures]
    set rows [dict get $spec rows]
    set corners [dict get $spec corners]
    set text "# Sizing of the read-out amplifier\n\n"
    append text "Generated by tcl/sizer.tcl (`make size`) with the specification [dict get $opt spec] and the\n"
    append text "seed [dict get $opt design]. The seed gives the topology, the node voltages and the bias cell,\n"
    append text "and the sizer chooses every current, length and finger count, the degeneration and the\n"
    append text "compensation capacitors.\n\n"

    append text "## 1. Method\n\n"
    append text "The search holds every binding row of the specification with 10 % of margin, every device\n"
    append text "50 mV past VDSAT over the output range, every booster's gain at 30 or more, and over the whole\n"
    append text "band one crossing of 1 in the main loop, a gain margin of 10 dB or more there and 60 deg or\n"
    append text "more of phase margin in each booster's local loop, these two with 10 % of margin as well\n"
    append text "(doc/sizer.md section 3). Its steps and counts are listed below. It took [dict get $result count] evaluations of the equations at one corner in [dict get $result rounds] rounds.\n"
    if {[dict size $fresh]} {
        append text "Every device of the chosen design is then simulated again by ngspice at its solved bias at\n"
        append text "every corner, and the sizer's drain current, gm and gds are held to the fresh figures (section 7).\n"
    }
    append text "\n"
    foreach line [dict get $result log] {
        append text "- [regsub {: (tt|ss|ff|sf|fs)_.*$} $line {}]\n"
    }

    append text "\n## 2. Sizes\n\n"
    append text "The chosen sizes are listed below. Every finger is [dict get $design main pair w] um wide, and each group\n"
    append text "has one device on each side.\n\n"
    append text "| stage | group | device | L (um) | nf | W (um) |\n|---|---|---|---|---|---|\n"
    foreach stage {main boost_p boost_n} {
        if {![dict exists $design $stage]} { continue }
        foreach group {pair tail fold pcas ncas mirror} {
            if {![dict exists $design $stage $group]} { continue }
            set g [dict get $design $stage $group]
            append text [format "| %s | %s | %s | %s | %s | %s |\n" $stage $group [dict get $g device] [dict get $g l] \
                             [dict get $g nf] [expr {[dict get $g w] * [dict get $g nf]}]]
        }
    }
    set res [dict get $design main res]
    append text "\nThe currents at tt, 27 C and the degeneration are listed below.\n\n"
    append text "| item | value |\n|---|---|\n"
    append text [format "| pair, each side | %.2f uA |\n" [expr {[dict get $design main ipair] * 1e6}]]
    append text [format "| output branch, each side | %.2f uA |\n" [expr {[dict get $design main ibranch] * 1e6}]]
    foreach which {boost_p boost_n} {
        if {![dict exists $design $which]} { continue }
        append text [format "| %s pair and branch, each side | %.3f and %.3f uA |\n" $which \
                         [expr {[dict get $design $which ipair] * 1e6}] [expr {[dict get $design $which ibranch] * 1e6}]]
    }
    append text [format "| bias cell (assumed) | %.1f uA |\n" [expr {[dict get $design bias current] * 1e6}]]
    append text [format "| supply current | %.2f uA |\n" [expr {[readout::current $design] * 1e6}]]
    append text [format "| R1 and R2, each | res_xhigh_po_%s, %s um, %s in series, %s in parallel |\n" \
                     [dict get $res width] [dict get $res length] [dict get $res series] [dict get $res parallel]]
    foreach {stage key what} {main cout "CCO on out" boost_p cc "CCP on gp, booster P's output" boost_n cc "CCN on gn, booster N's output"} {
        set plate [dict get $design $stage $key]
        set values [lmap corner $corners { equations::plate $corner $plate "$stage $key" }]
        append text [format "| %s | cap_mim_m3_1, W %s um, L %s um, %.0f to %.0f fF over the corners |\n" $what \
                         [dict get $plate w] [dict get $plate l] [expr {[tcl::mathfunc::min {*}$values] * 1e15}] \
                         [expr {[tcl::mathfunc::max {*}$values] * 1e15}]]
    }
    append text [format "| gate, resistor and compensation area | %.0f um2 |\n" [readout::area $design]]

    set cap [dict get $result capacitor]
    set values [dict values [dict get $cap values]]
    append text "\nThe integrating capacitor holds the full-scale charge within the output swing at every corner,\n"
    append text "where its capacitance is least (section 3 of doc/sizer.md).\n\n"
    append text "| item | value |\n|---|---|\n"
    append text [format "| full-scale charge and swing | %.3g pC, %s V |\n" [expr {[dict get $design integrator charge] * 1e12}] [dict get $design swing_low]]
    append text [format "| least capacitance needed | %.4f pF |\n" [expr {[dict get $cap need] * 1e12}]]
    append text [format "| cap_mim_m3_1 | W %s um, L %s um |\n" [dict get $cap w] [dict get $cap l]]
    append text [format "| capacitance over the corners | %.4f to %.4f pF |\n" \
                     [expr {[tcl::mathfunc::min {*}$values] * 1e12}] [expr {[tcl::mathfunc::max {*}$values] * 1e12}]]
    append text [format "| full-scale swing over the corners | %.4f to %.4f V |\n" \
                     [expr {[dict get $design integrator charge] / [tcl::mathfunc::max {*}$values]}] \
                     [expr {[dict get $design integrator charge] / [tcl::mathfunc::min {*}$values]}]]

    append text "\n## 3. Figures at the sign-off corners\n\n"
    append text "The figures of the equation layer at every corner are listed below (doc/equations.md).\n\n"
    append text [figure_tables $figures [dict get $design swing_low]]

    append text "\nThe reference Vref, the output range and the ten bias lines that the bias cell must give, each\n"
    append text "from vss with out at Vref, are listed below at every corner. Vref and the output range are the\n"
    append text "seed's and the same at every corner; the lines follow the devices' gate voltages.\n\n"
    set lines {bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas}
    append text "| corner | Vref (V) | output range (V) | [join $lines { (V) | }] (V) |\n"
    append text "|---|---|---|[string repeat ---| [llength $lines]]\n"
    set vref [dict get $design main vin]
    set range [format "%.2f to %.2f" [expr {$vref - [dict get $design swing_low]}] [expr {$vref + [dict get $design swing_high]}]]
    foreach corner $corners {
        set volts [equations::bias_lines $design $corner]
        append text [format "| %s | %.2f | %s | %s |\n" [dict get $corner name] $vref $range \
                         [join [lmap line $lines { format %.4f [dict get $volts $line] }] " | "]]
    }

    append text "\n## 4. Binding rows\n\n"
    append text "Each binding row's worst corner and its margin to the specification's bound are listed below.\n\n"
    append text [row_table $figures $rows]
    append text "\n## 5. Figures at 1.08 and 1.32 V\n\n"
    append text "The same design at the other two supplies of the tables, which gate nothing, is listed below.\n"
    append text "The fold nodes, which the bias cell sets from vdd, move with it, and the nodes set from vss stay.\n"
    append text "Where a device's bias falls outside the tables, the row names it.\n\n"
    append text "| corner | VDD (V) | GBW (MHz) | phase margin (deg) | DC gain (dB) | noise (nV/rtHz) | current (uA) | least slack (mV) |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach vdd {1.08 1.32} {
        foreach corner $corners {
            set moved [dict replace $corner vdd $vdd]
            if {[catch {equations::amplifier [readout::at_supply $design $vdd] $moved 0} f]} {
                append text [format "| %s | %s | does not fit: %s ||||||\n" [dict get $corner name] $vdd [string map {| /} $f]]
                continue
            }
            lassign [dict get $f least] device slack
            append text [format "| %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f (%s) |\n" [dict get $corner name] $vdd \
                             [expr {[dict get $f gbw] / 1e6}] [dict get $f pm] [dict get $f gain_db] \
                             [expr {[dict get $f noise_floor] * 1e9}] [expr {[dict get $f current] * 1e6}] \
                             [expr {$slack * 1e3}] $device]
        }
    }

    append text "\n## 6. Planted faults\n\n"
    append text "Each planted fault of the specification is predicted on the chosen design at every corner. A\n"
    append text "fault is caught where its row fails its bound at some corner. The worst corner of each is listed\n"
    append text "first, and its figure at every corner after.\n\n"
    append text "| fault | change | row | worst corner | predicted figure | bound | caught |\n|---|---|---|---|---|---|---|\n"
    set planted_figures [dict create]
    foreach {fault change row key sense scale} {
        pair_w_half         {input pair W halved}       input_noise noise_floor max 1e9
        degeneration_double {R1 and R2 doubled}         gbw         gbw         min 1e-6
    } {
        set planted [plant $design $fault]
        set results [dict create]
        foreach corner $corners { dict set results [dict get $corner name] [equations::amplifier $planted $corner 0] }
        lassign [equations::worst $results $key $sense] corner value
        set value [expr {$value * $scale}]
        lassign [dict get $rows $row] low high
        set bound [expr {$sense eq "min" ? $low : $high}]
        set caught [expr {$sense eq "min" ? $value < $bound : $value > $bound}]
        append text [format "| %s | %s | %s | %s | %.2f | %s %s | %s |\n" $fault $change $row $corner $value \
                         [expr {$sense eq "min" ? "at least" : "at most"}] $bound [expr {$caught ? "yes" : "no, predicted to survive"}]]
        dict set planted_figures $fault [dict map {name f} $results { expr {[dict get $f $key] * $scale} }]
    }
    if {[dict exists $result bias]} {
        # the least shift of the main n-cascode line over the corners, against the bias_cascode row
        set least {}
        dict for {name entry} [dict get $result bias] {
            set shift [expr {1000 * ([dict get $entry moved lines bias_ncas] - [dict get $entry plain lines bias_ncas])}]
            if {$least eq "" || abs($shift) < abs([lindex $least 1])} { set least [list $name $shift] }
        }
        lassign $least corner shift
        variable cascode_bound
        append text [format "| native_bias_moved | MNAT's fingers times four | bias_cascode (line bias_ncas) | %s | %+.1f mV | within %g mV | %s |\n" \
                         $corner $shift $cascode_bound [expr {abs($shift) > $cascode_bound ? "yes" : "no, predicted to survive"}]]
    } else {
        append text "| native_bias_moved | the native device's cascode bias moved | bias_cascode | | not predicted | | not predicted: the design has no bias cell |\n"
    }
    append text "\n| corner | pair_w_half: noise (nV/rtHz) | degeneration_double: GBW (MHz) |\n|---|---|---|\n"
    foreach corner $corners {
        set name [dict get $corner name]
        append text [format "| %s | %.2f | %.2f |\n" $name [dict get $planted_figures pair_w_half $name] \
                         [dict get $planted_figures degeneration_double $name]]
    }

    append text "\n## 7. Fresh runs of the sized devices\n\n"
    if {[dict size $fresh] == 0} {
        append text "No fresh run was made for this report, so the sizer's device figures are not checked here.\n"
        return "$text[bias_section $design $result]"
    }
    append text "Every device of the chosen design is simulated by ngspice at the terminal voltages that the\n"
    append text "equation layer solved for it, the main stage with out at Vref and each booster at its own\n"
    append text "output, in one deck a corner (folder fresh beside this report, tcl/fresh.tcl). Each instance is\n"
    append text "drawn as the schematic draws it and has its own sources. The error of a figure is\n"
    append text "(sizer - fresh) / fresh, and a group's figure at a corner is the worse of its two sides. The\n"
    append text "worst error of each figure over every group and corner is listed below with its bound.\n\n"
    append text "| figure | worst error | group | side | corner | bound | holds |\n|---|---|---|---|---|---|---|\n"
    dict for {figure entry} [fresh::worst $fresh] {
        lassign $entry error group side corner
        set bound [fresh::bound $figure]
        append text [format "| %s | %s | %s | %s | %s | %g %% | %s |\n" [fresh::label $figure] [fresh::percent $error] \
                         $group $side $corner [expr {100 * $bound}] [expr {abs($error) <= $bound ? "yes" : "no"}]]
    }
    append text "\nThe worst error of each group and figure over the corners is listed below with its corner.\n\n"
    append text "| group | drain current | corner | gm | corner | gds | corner |\n|---|---|---|---|---|---|---|\n"
    dict for {group entry} [fresh::by_group $fresh] {
        append text "| $group |"
        foreach figure {current gm gds} {
            lassign [dict get $entry $figure] error side corner
            append text " [fresh::percent $error] | $corner |"
        }
        append text \n
    }
    set misses [fresh::misses $fresh]
    if {[dict size $misses] == 0} {
        append text "\nEvery group holds the three bounds at every corner.\n"
    } else {
        append text "\nA group past a bound at a corner fails the size command unless signoff/pending lists it as\n"
        append text "misses:sizer:GROUP-CORNER. The [dict size $misses] groups and corners past a bound are listed below.\n\n"
        append text "| group and corner | figures |\n|---|---|\n"
        dict for {miss past} $misses { append text "| $miss | [fresh::reason $past] |\n" }
    }
    return "$text[bias_section $design $result]"
}

# ---------------------------------------------------------------- bias cell

# The bias cell at every corner (bias::predict), and the same with the planted fault
# native_bias_moved: {corner {plain P moved P}}
proc bias_predictions {design corners} {
    set moved [plant $design native_bias_moved]
    set list [dict create]
    foreach corner $corners {
        dict set list [dict get $corner name] [dict create plain [bias::predict $design $corner] \
                                                   moved [bias::predict $moved $corner]]
    }
    return $list
}

# The equation layer's figures for the design with the drawn bias cell's current from vdd and
# every current scaled by the cell's summed current from corner to corner, as ngspice simulates
# the cell, and the search's rules that they miss. The lines' errors are left out, so these are
# not the figures of readout_ota on readout_bias as drawn:
# {corner {figures F short S}}
proc follow_figures {design spec} {
    dict set design bias follow 1
    dict set design bias current [dict get $design bias supply]
    set targets [readout::targets [dict get $spec rows]]
    set list [dict create]
    foreach corner [dict get $spec corners] {
        set f [equations::amplifier $design $corner]
        dict set list [dict get $corner name] [dict create figures $f short [readout::shortfalls $f $targets]]
    }
    return $list
}

# the design file of the benches: the cell's figures and the amplifier's currents at each corner
proc corners_csv {predictions opt} {
    set text "# Generated by tcl/sizer.tcl: tclsh tcl/sizer.tcl size --spec [dict get $opt spec] --design [dict get $opt design]\n"
    append text "# The sizer's design at each sign-off corner: the bias cell's summed current (uA, as simulated\n"
    append text "# and with the resistor's drift restored), each line it gives and the amplifier needs (V), and\n"
    append text "# the current of each device group of the amplifier on those lines (uA).\n"
    append text "corner,figure,value\n"
    dict for {name entry} $predictions {
        set p [dict get $entry plain]
        append text [format "%s,isum_ua,%.6g\n" $name [expr {[dict get $p isum] * 1e6}]]
        append text [format "%s,isum_drift_ua,%.6g\n" $name [expr {[dict get $p isum_drift] * 1e6}]]
        append text [format "%s,supply_ua,%.6g\n" $name [expr {[dict get $p supply] * 1e6}]]
        dict for {line volts} [dict get $p lines] { append text [format "%s,line_%s_v,%.6g\n" $name $line $volts] }
        dict for {line volts} [dict get $p need] { append text [format "%s,need_%s_v,%.6g\n" $name $line $volts] }
        foreach {prefix tail fold} {main bias_tail bias_fold bp bp_tail bp_fold bn bn_tail bn_fold} {
            set i_tail [dict get $p gives $tail current]
            set i_fold [dict get $p gives $fold current]
            append text [format "%s,%s_tail_ua,%.6g\n" $name $prefix [expr {$i_tail * 1e6}]]
            append text [format "%s,%s_fold_ua,%.6g\n" $name $prefix [expr {$i_fold * 1e6}]]
            append text [format "%s,%s_branch_ua,%.6g\n" $name $prefix [expr {($i_fold - $i_tail) * 1e6}]]
        }
    }
    return $text
}

# section 8 of the report: the bias cell
proc bias_section {design result} {
    if {![dict exists $result bias]} { return "" }
    set cell [dict get $design bias]
    set core [dict get $cell core]
    set text "\n## 8. Bias cell\n\n"
    append text "The bias cell readout_bias sums a PTAT loop (M3, M4 on R1) and a VGS/R loop (M6 on R6), weighted so that\n"
    append text "the sum is equal at -40 and 85 C at tt with the res_xhigh_po body's drift of the kit's model card\n"
    append text "restored (tcl/bias.tcl). R1 is [dict get $core r1 series] segment(s) of 0p35 of [dict get $core r1 length] um, R6 [dict get $core r6 series] of\n"
    append text "[dict get $core r6 length] um. The PTAT diode has [dict get $core sum np] fingers and the sum takes [dict get $core sum kp] of them, a\n"
    append text "weight of [format %.4f [expr {[dict get $core sum kp] / double([dict get $core sum np])}]] against the flat weight [format %.4f [dict get $core flat]]. The summed current at each corner as\n"
    append text "simulated (the kit resistor without its drift) and with the drift restored, the cell's current from\n"
    append text "vdd, and the amplifier's current scale (the summed current against tt_27, as simulated) are listed\n"
    append text "below.\n\n"
    append text "| corner | sum (uA) | sum with drift (uA) | cell from vdd (uA) | scale |\n|---|---|---|---|---|\n"
    dict for {name entry} [dict get $result bias] {
        set p [dict get $entry plain]
        set tt [dict get [dict get $result bias] tt_27 plain isum]
        append text [format "| %s | %.4f | %.4f | %.2f | %.4f |\n" $name [expr {[dict get $p isum] * 1e6}] \
                         [expr {[dict get $p isum_drift] * 1e6}] [expr {[dict get $p supply] * 1e6}] [expr {[dict get $p isum] / $tt}]]
    }
    append text "\nEach line's replica copies the VDS of the device that it biases. The current that each current\n"
    append text "line gives its device at the device's own VDS, against the design's current at that corner, and\n"
    append text "the node that each cascode line holds, against its target, are listed below (error in % and mV).\n\n"
    set names {bias_tail bias_fold bp_tail bp_fold bn_tail bn_fold bias_pcas bias_ncas bp_cas bn_cas}
    append text "| corner | [join $names { | }] |\n|---|[string repeat ---| [llength $names]]\n"
    dict for {name entry} [dict get $result bias] {
        set row "| $name |"
        foreach line $names {
            set g [dict get $entry plain gives $line]
            if {[dict exists $g current]} {
                append row [format " %+.2f |" [expr {100 * ([dict get $g current] / [dict get $g want] - 1)}]]
            } else {
                append row [format " %+.1f |" [expr {1000 * ([dict get $g held] - [dict get $g want])}]]
            }
        }
        append text "$row\n"
    }
    # The phase-margin sentence restates what signoff/pending records of the cells as drawn; it is
    # not computed here.
    append text "\nThe search moves every current of the amplifier with the bias resistor's corner (design review\n"
    append text "V4) and takes [format %.0f [expr {[dict get $cell current] * 1e6}]] uA at tt_27 for the cell. The drawn cell draws [format %.2f [expr {[dict get $cell supply] * 1e6}]] uA, and being\n"
    append text "flat with the resistor's drift, it moves the currents by its summed current as simulated, the\n"
    append text "scale above. The table below scales the equation layer by that summed current alone and lists\n"
    append text "the search's rules that its figures miss (design review D2). It leaves out the line errors of the\n"
    append text "table above, so its current, GBW, phase margin and slack are not the drawn cells' figures:\n"
    append text "readout_ota on readout_bias as drawn misses the phase-margin row at ss_m40 and sf_m40\n"
    append text "(signoff/pending, readout:spec:phase_margin).\n\n"
    append text "| corner | scale | current (uA) | GBW (MHz) | phase margin (deg) | noise (nV/rtHz) | least slack (mV) | misses |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    dict for {name entry} [dict get $result follow] {
        set f [dict get $entry figures]
        set misses [lmap miss [dict get $entry short] { format "%s %.4g against %.4g" [lindex $miss 1] [lindex $miss 2] [lindex $miss 3] }]
        append text [format "| %s | %.4f | %.2f | %.2f | %.2f | %.2f | %.1f | %s |\n" $name [dict get $f scale] \
                         [expr {[dict get $f current] * 1e6}] [expr {[dict get $f gbw] / 1e6}] [dict get $f pm] \
                         [expr {[dict get $f noise] * 1e9}] [expr {[lindex [dict get $f least] 1] * 1e3}] \
                         [expr {[llength $misses] ? [join $misses {; }] : "none"}]]
    }
    append text "\nThe planted fault native_bias_moved gives the native follower MNAT four times its fingers, which\n"
    append text "lowers its VGS and lifts nlev. The n-cascode lines move as listed below (mV).\n\n"
    append text "| corner | bias_ncas | bn_cas |\n|---|---|---|\n"
    dict for {name entry} [dict get $result bias] {
        append text [format "| %s | %+.1f | %+.1f |\n" $name \
                         [expr {1000 * ([dict get $entry moved lines bias_ncas] - [dict get $entry plain lines bias_ncas])}] \
                         [expr {1000 * ([dict get $entry moved lines bn_cas] - [dict get $entry plain lines bn_cas])}]]
    }
    return $text
}

# a copy of the design with a planted fault of the specification
proc plant {design fault} {
    switch -- $fault {
        pair_w_half {
            set nf [dict get $design main pair nf]
            if {$nf % 2} { error "pair_w_half: the pair has an odd finger count $nf" }
            dict set design main pair nf [expr {$nf / 2}]
        }
        degeneration_double {
            dict set design main res series [expr {2 * [dict get $design main res series]}]
        }
        native_bias_moved {
            if {![dict exists $design bias devices MNAT]} { error "native_bias_moved: the design has no drawn bias cell" }
            dict set design bias devices MNAT nf [expr {4 * [dict get $design bias devices MNAT nf]}]
        }
        default { error "no prediction for the fault $fault" }
    }
    return $design
}

# ---------------------------------------------------------------- report tables

# the figures, the boosters and the least slack of each corner, as markdown tables
proc figure_tables {results swing_low} {
    set text "| corner | R1 + R2 (ohm) | bias scale | Gm (mS) | GBW (MHz) | phase margin (deg) | DC gain at Vref (dB) | DC gain at Vref - $swing_low V (dB) | booster gains (dB) | noise at 1 MHz (nV/rtHz) | offset, 3 sigma (mV) | HD2 at the output, 0.1 V at 1 MHz (dBc) | current (uA) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {name f} $results {
        append text [format "| %s | %.0f | %.3f | %.3f | %.1f | %.1f | %.1f | %.1f | %s | %.1f | %.2f | %.1f | %.1f |\n" $name \
            [dict get $f r] [dict get $f scale] [expr {[dict get $f gm] * 1e3}] [expr {[dict get $f gbw] / 1e6}] \
            [dict get $f pm] [dict get $f gain_db] [dict get $f gain_low_db] \
            [join [lmap b [dict get $f boost_db] { format %.1f $b }] " / "] \
            [expr {[dict get $f noise_floor] * 1e9}] [expr {[dict get $f offset_3sigma] * 1e3}] \
            [expr {20 * log10([dict get $f hd2])}] [expr {[dict get $f current] * 1e6}]]
    }
    append text "\nEach booster's own figures, with the cascode's gate as its load, and its local loop, read by a\n"
    append text "probe between its output and that gate with the main loop closed, are listed below.\n\n"
    append text "| corner | booster | A0 (dB) | own unity-gain frequency (MHz) | over the loop's | held node's pole (MHz) | doublet (MHz) | local loop's crossing (MHz) | local phase margin (deg) |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    dict for {name f} $results {
        dict for {which b} [dict get $f loop_boosters] {
            append text [format "| %s | %s | %.1f | %.0f | %.2f | %.0f | %.0f | %.1f | %.1f |\n" $name [string map {boost_ {}} $which] \
                      [equations::db [dict get $b a0]] [expr {[dict get $b fu] / 1e6}] [dict get $b ratio] \
                      [expr {[dict get $b node] / 1e6}] [expr {[dict get $b doublet] / 1e6}] \
                      [expr {[dict get $f local_ugf $which] / 1e6}] [dict get $f local_pm $which]]
        }
    }
    lassign $equations::stability_band low high per
    append text [format "\nThe main loop in unity feedback over the whole band, %s Hz to %s Hz at %s points a decade:\n" $low $high $per]
    append text "every crossing of 1 (MHz, with its phase margin), the gain margin where the phase passes\n"
    append text "-180 deg, and the greatest rise of the loop gain above its first crossing, are listed below.\n\n"
    append text "| corner | crossings of 1 | gain margin (dB) | at (MHz) | peak above the first crossing (dB) | at (MHz) |\n"
    append text "|---|---|---|---|---|---|\n"
    dict for {name f} $results {
        set main [dict get $f band main]
        set list [lmap c [dict get $main crossings] { format "%.1f (%.1f deg, %s)" [expr {[lindex $c 0] / 1e6}] [expr {180 + [lindex $c 1]}] [lindex $c 2] }]
        set at [dict get $main gm_f]
        set peak [dict get $main peak_db]
        append text [format "| %s | %s | %.1f | %s | %s | %s |\n" $name [join $list ", "] [dict get $main gm_db] \
                         [expr {$at eq "" ? "none in the band" : [format %.0f [expr {$at / 1e6}]]}] \
                         [expr {$peak eq "" ? "none" : [format %.1f $peak]}] \
                         [expr {$peak eq "" ? "" : [format %.0f [expr {[dict get $main peak_f] / 1e6}]]}]]
    }
    append text "\n| corner | least slack (mV) | device | out (V) |\n"
    append text "|---|---|---|---|\n"
    dict for {name f} $results {
        lassign [dict get $f least] device slack out
        append text [format "| %s | %.1f | %s | %.2f |\n" $name [expr {$slack * 1e3}] $device $out]
    }
    return $text
}

# the worst corner of each binding row against the specification's bound, with its margin, as a
# markdown table
proc row_table {results rows} {
    set text "| row | bound | figure | worst corner | worst figure | margin | met |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach entry [readout::targets $rows] {
        lassign $entry row key sense scale bound
        set unit [lindex [lsearch -inline -index 0 [dict get $readout::evaluators $row] $key] 3]
        lassign [equations::worst $results $key $sense] corner value
        set value [expr {$value * $scale}]
        set margin [expr {($sense eq "min" ? $value - $bound : $bound - $value) / abs($bound) * 100}]
        append text [format "| %s | %s %s %s | %s | %s | %.2f | %.1f %% | %s |\n" $row \
                         [expr {$sense eq "min" ? "at least" : "at most"}] $bound $unit $key $corner $value $margin \
                         [expr {$margin >= 0 ? "yes" : "no"}]]
    }
    return $text
}

# ---------------------------------------------------------------- command line

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} { return }
if {[llength $argv] == 0} { usage_error "no command" }
set arguments [lrange $argv 1 end]
switch -- [lindex $argv 0] {
    --help - -h     { puts $help; exit 0 }
    tables          { command_tables $arguments }
    size            { command_size $arguments }
    check-tables    { command_check $arguments }
    paper           { command_paper $arguments }
    default         { usage_error "unknown command '[lindex $argv 0]'" }
}
