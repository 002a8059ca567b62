# ------------------------------------------------------------------------------
# lookup.tcl    device table reader and interpolation
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require csv

# tables.tcl sources this file from tables::skew_vgs, so it is read here only when absent.
if {![info exists ::tables::columns]} {
    source [file join [file dirname [file normalize [info script]]] tables.tcl]
}

namespace eval lookup {

    # ---------------------------------------------------------------- table format

    # The column list is tables::columns. The axes lead in this order, the dc columns
    # follow and the small-signal columns end the row. The rows of one width form a block
    # of its own, a full grid of the other five axes.
    variable axis_names  {w l temp vsb vds vgs}
    variable block_axes  {l temp vsb vds vgs}

    #   small-signal column  on the sub-grid
    variable small_names {
        ft                   filled
        cgg/w                filled
        cdd/w                filled
        cdg/w                filled
        csg/w                filled
        cgd/w                filled
        csd/w                filled
        cgs/w                filled
        cds/w                filled
        css/w                filled
        gamma                empty-where-nan
        flicker_1k/w         empty-where-nan
        flicker_1M/w         empty-where-nan
    }

    # Lengths and widths are in um at every interface; a figure under this is metres.
    variable least_um 0.01

    # derived by lookup::layout
    variable columns  {}
    variable lead     0
    variable required {}
    variable fault    {}

    # The pattern admits no NaN or Inf, which string is double would take.
    variable number {^-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?$}

    # A run of 20 digits or an exponent of three digits can overflow a double.
    variable large {[0-9]{20}|[eE]\+?[0-9]{3}}

    # ---------------------------------------------------------------- loaded tables

    variable count 0
    variable tables
    variable blocks
    variable texts
    variable slices
    variable found
    variable shifts
}

# lookup::open and lookup::file shadow the core commands inside the namespace, so
# every procedure here calls ::open and ::file by their full names.

# ---------------------------------------------------------------- helpers

proc lookup::header_names {} {
    variable columns
    set names {}
    foreach {name kind} $columns { lappend names $name }
    return $names
}

# column kinds (axis, dc or small), counts and fault pattern from tables::columns
proc lookup::layout {} {
    variable axis_names
    variable small_names
    variable columns
    variable lead
    variable required
    variable fault

    set columns {}
    set kinds {}
    foreach name $tables::columns {
        set bare [lindex [split $name \[] 0]
        if {$bare in $axis_names} {
            set kind axis
        } elseif {[dict exists $small_names $bare]} {
            set kind small
        } else {
            set kind dc
        }
        lappend columns $name $kind
        lappend kinds $kind
    }
    set count [llength $kinds]
    set axes  [llength [lsearch -all $kinds axis]]
    set dc    [llength [lsearch -all $kinds dc]]
    set small [llength [lsearch -all $kinds small]]
    set bares [lmap name $tables::columns { lindex [split $name \[] 0 }]
    if {[lrange $bares 0 $axes-1] ne $axis_names || $small != [dict size $small_names]
        || $kinds ne [concat [lrepeat $axes axis] [lrepeat $dc dc] [lrepeat $small small]]} {
        error "tables::columns does not hold the axes ([join $axis_names {, }]), the dc columns\
            and the small-signal columns ([join [dict keys $small_names] {, }]) in that order"
    }
    set lead [expr {$axes + $dc}]
    set required {}
    dict for {bare state} $small_names {
        if {$state eq "filled"} { lappend required [lsearch -exact $bares $bare] }
    }

    # Any match in the newline-led row text is a faulty row: a stray character, a
    # malformed number, an empty axis or dc cell, or a wrong cell count.
    set fault [join [list \
        {[^-+.0-9eE,\n]} \
        {[^,\neE][-+]}  {[,\n]\+}  {[-+][^0-9]}  {[^0-9][eE]}  {[eE][^-+0-9]} \
        {[eE][-+]?[0-9]*[eE.]}  {\.[0-9]*\.}  {[^0-9]\.}  {\.[^0-9]} \
        [format {\n(?:[^,\n]+,){0,%d}[,\n]} [expr {$lead - 1}]] \
        [format {\n(?:[^,\n]*,){%d}} $count] \
        [format {\n(?:[^,\n]*,){0,%d}[^,\n]*\n} [expr {$count - 2}]]] |]
}
lookup::layout

# kind of a column index
proc lookup::kind {column} {
    variable columns
    return [lindex $columns [expr {2 * $column + 1}]]
}

# equal within 1e-9 relative, or within FLOOR absolute
proc lookup::near {a b {floor 0}} {
    set gap [expr {abs($a - $b)}]
    return [expr {$gap <= 1e-9 * max(abs($a), abs($b)) || $gap <= $floor}]
}

proc lookup::is_number {text} {
    variable number
    return [regexp $number $text]
}

# reason why one row is faulty, or "" for a sound row
proc lookup::row_fault {line} {
    variable lead
    set names [header_names]
    set cells [split $line ,]
    if {[llength $cells] != [llength $names]} {
        return "row has [llength $cells] cells, [llength $names] expected"
    }
    set k 0
    foreach cell $cells name $names {
        if {$k < $lead && $cell eq ""} { return "empty cell in column $name" }
        if {$cell ne "" && ![is_number $cell]} { return "non-number '$cell' in column $name" }
        if {$cell ne "" && abs(double($cell)) == Inf} { return "non-finite '$cell' in column $name" }
        incr k
    }
    return ""
}

proc lookup::newlines {text} {
    return [expr {[string length $text] - [string length [string map {\n {}} $text]]}]
}

# A fault of row K of a width block; the block's reader turns K into the file's line.
proc lookup::row_error {k message} {
    return -code error -errorcode [list LOOKUP ROW $k] $message
}

# a length or width in um, refused by name when it is no number or reads as metres
proc lookup::check_um {what value} {
    variable least_um
    check_number $what $value
    if {$value <= 0} { error "$what $value um is not positive" }
    if {$value < $least_um} {
        error "$what $value is in metres: lengths and widths are given in um (such as 0.5, not 0.5e-6)"
    }
}

# ---------------------------------------------------------------- grid of a width block

# Cell 0 of every row is the block's width; the block's axes follow it.

# axes from the leading rows, or "" when they form no grid
proc lookup::grid_axes {lines} {
    variable block_axes
    set count [llength $lines]
    set first [split [lindex $lines 0] ,]
    set stride 1
    set axes [dict create]
    foreach axis [lreverse $block_axes] {
        set depth [expr {[lsearch -exact $block_axes $axis] + 1}]
        set values {}
        set lead [lrange $first 0 [expr {$depth - 1}]]
        for {set k 0} {$k < $count} {incr k $stride} {
            set cells [split [lindex $lines $k] ,]
            if {[lrange $cells 0 [expr {$depth - 1}]] ne $lead} { break }
            lappend values [lindex $cells $depth]
        }
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {$high <= $low} { return "" }
        }
        if {[llength $values] < 2} { return "" }
        dict set axes $axis $values
        set stride [expr {$stride * [llength $values]}]
    }
    if {$stride != $count} { return "" }
    return [dict create l [dict get $axes l] temp [dict get $axes temp] \
                vsb [dict get $axes vsb] vds [dict get $axes vds] vgs [dict get $axes vgs]]
}

# first row off the grid by text, or -1
proc lookup::grid_break {lines axes width} {
    set k 0
    dict with axes {}
    foreach lv $l {
        foreach tv $temp {
            foreach bv $vsb {
                foreach dv $vds {
                    set head $width,$lv,$tv,$bv,$dv,
                    foreach gv $vgs {
                        if {![string equal -length [string length $head$gv,] $head$gv, [lindex $lines $k]]} {
                            return $k
                        }
                        incr k
                    }
                }
            }
        }
    }
    return -1
}

# axes from every row, first break named
proc lookup::grid_walk {lines width} {
    variable block_axes
    set keys {}
    set k 0
    foreach line $lines {
        set cells [split $line ,]
        if {[lindex $cells 0] ne $width} {
            row_error $k "row of width [lindex $cells 0] inside the block of width $width"
        }
        lappend keys [lrange $cells 1 [llength $block_axes]]
        incr k
    }

    # A full grid holds every axis value equally often, so a value seen less than
    # half as often as the commonest one is a stray and no axis value.
    set axes [dict create]
    set sizes {}
    set k 0
    foreach axis $block_axes {
        set seen [dict create]
        foreach key $keys { dict incr seen [lindex $key $k] }
        set most [tcl::mathfunc::max {*}[dict values $seen]]
        set values {}
        dict for {value times} $seen {
            if {2 * $times >= $most} { lappend values $value }
        }
        set values [lsort -real -unique $values]
        if {[llength $values] < 2} {
            row_error 0 "axis $axis has the single value [lindex $values 0], at least 2 are needed"
        }
        dict set axes $axis $values
        lappend sizes [llength $values]
        incr k
    }
    set total [expr [join $sizes *]]

    # first row off the grid
    set k 0
    foreach key $keys {
        if {$k >= $total} {
            row_error $k "row beyond the full grid of $total rows"
        }
        set expect [grid_point $axes $k]
        foreach have $key want $expect axis $block_axes {
            if {![near $have $want]} {
                row_error $k "row breaks the grid at $axis $have,\
                    where the grid expects ([join $block_axes {, }]) = ([join $expect {, }])"
            }
        }
        incr k
    }
    if {$k < $total} {
        row_error [expr {$k - 1}] "the rows end after $k of the $total grid rows,\
            next expected ([join $block_axes {, }]) = ([join [grid_point $axes $k] {, }])"
    }
    return $axes
}

# axis values of row K of a full grid
proc lookup::grid_point {axes k} {
    set point {}
    foreach axis {vgs vds vsb temp l} {
        set values [dict get $axes $axis]
        set point [linsert $point 0 [lindex $values [expr {$k % [llength $values]}]]]
        set k [expr {$k / [llength $values]}]
    }
    return $point
}

# indices of the axis values that lie on a list of grid values
proc lookup::on_list {values grid} {
    set indices {}
    set k 0
    foreach value $values {
        foreach point $grid {
            if {[near $value $point 1e-12]} { lappend indices $k; break }
        }
        incr k
    }
    return $indices
}

# ---------------------------------------------------------------- small-signal sub-grid

# The sub-grid follows decks' rule. VDD is taken as the last VDS value, because every
# VDS axis ends on VDD.
proc lookup::small_grid {axes} {
    set vdd [lindex [dict get $axes vds] end]
    return [dict create \
        vsb [on_list [dict get $axes vsb] $decks::noise_vsb] \
        vds [on_list [dict get $axes vds] [decks::noise_vds $vdd]] \
        vgs [on_list [dict get $axes vgs] [decks::noise_vgs $vdd]]]
}

# Refuses an empty ft, cgg/w or cdd/w on the sub-grid and small-signal cells filled
# off it. Off the sub-grid every row must end in its empty small-signal cells, which
# one count over the row text shows.
proc lookup::small_check {lines body axes small} {
    variable lead
    variable required
    set tail [string repeat , [expr {[llength [header_names]] - $lead}]]
    set sizes {}
    foreach axis {l temp vsb vds vgs} { lappend sizes [llength [dict get $axes $axis]] }
    lassign $sizes nl nt nb nd ng

    # filled and empty rows on the sub-grid
    set inside 0
    set blank 0
    for {set il 0} {$il < $nl} {incr il} {
        for {set it 0} {$it < $nt} {incr it} {
            foreach ib [dict get $small vsb] {
                foreach id [dict get $small vds] {
                    foreach ig [dict get $small vgs] {
                        set k [expr {(((($il * $nt + $it) * $nb + $ib) * $nd + $id) * $ng) + $ig}]
                        set line [lindex $lines $k]
                        set cells [split $line ,]
                        foreach column $required {
                            if {[lindex $cells $column] eq ""} {
                                row_error $k "empty cell in column\
                                    [lindex [header_names] $column] on the small-signal sub-grid\
                                    (vsb [lindex [dict get $axes vsb] $ib], vds [lindex [dict get $axes vds] $id],\
                                    vgs [lindex [dict get $axes vgs] $ig])"
                            }
                        }
                        incr inside
                        if {[string match *$tail $line]} { incr blank }
                    }
                }
            }
        }
    }
    set empty [expr {([string length $body] - [string length [string map [list $tail\n {}] $body]])
                     / ([string length $tail] + 1)}]
    if {$empty - $blank == [llength $lines] - $inside} { return }

    # first filled row off the sub-grid
    foreach axis {vsb vds vgs} {
        set on($axis) [lrepeat [llength [dict get $axes $axis]] 0]
        foreach k [dict get $small $axis] { lset on($axis) $k 1 }
    }
    set k 0
    foreach line $lines {
        set ig [expr {$k % $ng}]
        set id [expr {($k / $ng) % $nd}]
        set ib [expr {($k / ($ng * $nd)) % $nb}]
        if {!([lindex $on(vsb) $ib] && [lindex $on(vds) $id] && [lindex $on(vgs) $ig])
            && ![string match *$tail $line]} {
            row_error $k "small-signal cells filled off the small-signal sub-grid\
                (vsb [lindex [dict get $axes vsb] $ib], vds [lindex [dict get $axes vds] $id],\
                vgs [lindex [dict get $axes vgs] $ig])"
        }
        incr k
    }
}

# ---------------------------------------------------------------- loading

# The second line states the widths ('widths 1.5, 4, 6, 10 um'); their list in um.
proc lookup::title_widths {path title} {
    if {![regexp {\mwidths ([^a-z]+?) um\M} $title -> text]} {
        error "$path:2: second line states no width list ('widths W1, W2, ... um')"
    }
    set widths {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![is_number $item] || $item <= 0} { error "$path:2: width '$item' of the width list is no positive number" }
        if {[llength $widths] && $item <= [lindex $widths end]} {
            error "$path:2: the width list [string trim $text] does not rise"
        }
        lappend widths $item
    }
    return $widths
}

# line number of the character at OFFSET of a table file
proc lookup::line_at {path offset} {
    set channel [::open $path r]
    fconfigure $channel -encoding iso8859-1 -translation lf
    set text [read $channel $offset]
    close $channel
    return [expr {[newlines $text] + 1}]
}

# {offset cell} of the first row that starts at or after byte X and its first cell, or {}
# past the last row
proc lookup::row_after {channel x stop} {
    if {$x > 0} {
        seek $channel [expr {$x - 1}]
        gets $channel
    } else {
        seek $channel 0
    }
    set offset [tell $channel]
    if {$offset >= $stop || [gets $channel line] < 0} { return {} }
    return [list $offset [lindex [split $line ,] 0]]
}

# Table file to handle. The header is read here, and the width blocks are found by
# bisection on the byte offset, since the rows rise in width; each block's rows are read
# when a lookup first asks for them (lookup::block).
proc lookup::load {path} {
    variable count
    variable tables

    if {![::file isfile $path] || ![::file readable $path]} {
        error "$path:1: no readable table file"
    }
    set channel [::open $path r]
    fconfigure $channel -encoding iso8859-1 -translation lf
    set head {}
    for {set n 0} {$n < 3} {incr n} {
        if {[gets $channel line] < 0} { set line "" }
        lappend head $line
    }
    set start [tell $channel]
    lassign $head generator title header
    if {[catch {
        if {![string match "# generated by ?*" $generator]} {
            error "$path:1: first line is not the generator line '# generated by ...'"
        }
        if {[string index $title 0] ne "#"} { error "$path:2: second line is not a comment line" }
        set names [csv::split $header]
        foreach name [header_names] {
            if {$name ni $names} { error "$path:3: header lacks column $name" }
        }
        if {$names ne [header_names]} {
            error "$path:3: header is not the table's column list [join [header_names] ,]"
        }
        set widths [title_widths $path $title]

        # the end of the last row, trailing newlines left out
        seek $channel 0 end
        set stop [tell $channel]
        seek $channel [expr {max($start, $stop - 64)}]
        set tail [read $channel]
        set stop [expr {$stop - ([string length $tail] - [string length [string trimright $tail \n]])}]
        if {$start >= $stop} { error "$path:4: no rows after the header" }

        # A block ends before the first row of a greater width.
        set spans {}
        set spelled {}
        foreach width $widths {
            set row [row_after $channel $start $stop]
            if {$row eq ""} { error "$path:[line_at $path $start]: the rows end before the block of width $width um" }
            set first [lindex $row 1]
            if {![is_number $first] || ![near $first [expr {$width * 1e-6}]]} {
                error "$path:[line_at $path $start]: the block of width $width um starts with w '$first'"
            }
            set low $start
            set high $stop
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                set row [row_after $channel $middle $stop]
                if {$row eq "" || ![is_number [lindex $row 1]] || [lindex $row 1] > $first && ![near [lindex $row 1] $first]} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set row [row_after $channel $high $stop]
            set end [expr {$row eq "" ? $stop : [lindex $row 0] - 1}]
            lappend spans [list $start $end]
            lappend spelled $first
            set start [expr {$end + 1}]
        }
        if {$start < $stop} {
            error "$path:[line_at $path $start]: rows after the block of the last listed width\
                ([lindex $widths end] um)"
        }
    } message options]} {
        close $channel
        return -options $options $message
    }
    close $channel

    set handle table[incr count]
    set tables($handle) [dict create path $path title $title widths $widths spans $spans spelled $spelled \
                             corner [::file rootname [::file tail $path]]]
    return $handle
}

# DIR/DEVICE/CORNER.csv to handle
proc lookup::open {dir device corner} {
    variable tables
    decks::device $device
    decks::parse_corner $corner
    set handle [load [::file join $dir $device $corner.csv]]
    dict set tables($handle) device $device
    set title [dict get $tables($handle) title]
    if {![regexp "\\msky130_fd_pr__$device at $corner\\M" $title]} {
        set path [dict get $tables($handle) path]
        unset tables($handle)
        error "$path:2: second line does not name sky130_fd_pr__$device at $corner"
    }
    return $handle
}

# Reads and checks the rows of width block K once; returns its facts: axes (l in m as
# written), small (sub-grid indices), sizes, and the offsets of its slices of one length
# and temperature in the block's text. A slice is split into rows when first used, so
# that a table takes little more memory than its text.
proc lookup::block {handle k} {
    variable blocks
    variable texts
    variable fault
    variable large
    if {[info exists blocks($handle,$k)]} { return $blocks($handle,$k) }
    set info [info_of $handle]
    set path [dict get $info path]
    lassign [lindex [dict get $info spans] $k] start end
    set width [lindex [dict get $info spelled] $k]

    set channel [::open $path r]
    fconfigure $channel -encoding iso8859-1 -translation lf
    seek $channel $start
    set text [read $channel [expr {$end - $start}]]
    close $channel
    set body \n$text\n
    set lines [split $text \n]

    if {[catch {
        # Every row that either pattern marks is read cell by cell. A row marked for a
        # long number alone can be sound.
        set from 0
        while {[regexp -indices -start $from $fault|$large $body where]} {
            set row [expr {[newlines [string range $body 0 [lindex $where 0]]] - 1}]
            set line [lindex $lines $row]
            set reason [row_fault $line]
            if {$reason ne ""} { row_error $row $reason }
            if {![regexp $large $line]} { row_error $row "malformed row" }
            set from [string first \n $body [expr {[lindex $where 0] + 1}]]
        }

        # grid, quick reading first
        set axes [grid_axes $lines]
        if {$axes eq "" || [grid_break $lines $axes $width] >= 0} {
            set axes [grid_walk $lines $width]
        }
        set small [small_grid $axes]
        small_check $lines $body $axes $small
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] ne {LOOKUP ROW}} { return -options $options $message }
        error "$path:[expr {[line_at $path $start] + [lindex $code 2]}]: $message"
    }

    # every block of a table holds the same grid
    foreach other [array names blocks $handle,*] {
        set axes_other [dict get $blocks($other) axes]
        if {$axes_other ne $axes} {
            error "$path:[line_at $path $start]: the block of width [lindex [dict get $info widths] $k] um\
                has other axes than the block of width\
                [lindex [dict get $info widths] [lindex [split $other ,] 1]] um"
        }
    }
    set sizes {}
    foreach axis {l temp vsb vds vgs} { lappend sizes [llength [dict get $axes $axis]] }
    lassign $sizes nl nt nb nd ng
    set per [expr {$nb * $nd * $ng}]
    set offsets {}
    set offset 0
    for {set slice 0} {$slice < $nl * $nt} {incr slice} {
        lappend offsets $offset
        set last [expr {($slice + 1) * $per - 1}]
        incr offset [expr {[string length [join [lrange $lines [expr {$slice * $per}] $last] \n]] + 1}]
    }
    lappend offsets $offset
    set texts($handle,$k) $text
    set blocks($handle,$k) [dict create axes $axes small $small sizes $sizes start $start \
                                per $per offsets $offsets]
    return $blocks($handle,$k)
}

# reads every block of a table, so that every row is checked
proc lookup::check {handle} {
    set count [llength [dict get [info_of $handle] widths]]
    for {set k 0} {$k < $count} {incr k} { block $handle $k }
    return $count
}

# ---------------------------------------------------------------- table facts

proc lookup::info_of {handle} {
    variable tables
    if {![info exists tables($handle)]} { error "unknown table handle '$handle'" }
    return $tables($handle)
}

# {path corner} of a handle
proc lookup::file {handle} {
    set info [info_of $handle]
    return [list [dict get $info path] [dict get $info corner]]
}

# finger widths (um) of a table
proc lookup::widths {handle} {
    return [dict get [info_of $handle] widths]
}

# facts of the block of width W, or of a block already read (every block holds the same grid),
# or of the first
proc lookup::some_block {handle w} {
    variable blocks
    if {$w ne ""} { return [slice_block $handle $w] }
    set read [lsort -dictionary [array names blocks $handle,*]]
    return [block $handle [expr {[llength $read] ? [lindex [split [lindex $read 0] ,] 1] : 0}]]
}

# axes of a table, w and l in um: the widths and the grid of a block (lookup::some_block)
proc lookup::axes {handle {w ""}} {
    set axes [dict get [some_block $handle $w] axes]
    dict set axes l [lmap l [dict get $axes l] { format %.10g [expr {$l * 1e6}] }]
    return [dict merge [dict create w [widths $handle]] $axes]
}

# axis values of the small-signal sub-grid of a block (lookup::some_block): vsb vds vgs
proc lookup::small_axes {handle {w ""}} {
    set info [some_block $handle $w]
    set result [dict create]
    foreach axis {vsb vds vgs} {
        set values [dict get $info axes $axis]
        dict set result $axis [lmap k [dict get $info small $axis] { lindex $values $k }]
    }
    return $result
}

# column index of a name with or without its unit
proc lookup::column {name} {
    variable columns
    set k 0
    set known {}
    foreach {header kind} $columns {
        set bare [lindex [split $header \[] 0]
        if {$kind ne "axis"} {
            if {$name eq $header || $name eq $bare} { return $k }
            lappend known $bare
        }
        incr k
    }
    error "unknown column '$name' (known: [join $known {, }])"
}

# ---------------------------------------------------------------- interpolation

proc lookup::check_number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what '$value' is no number"
    }
}

# position of a value in an ascending list, with the neighbours tried for rounding
proc lookup::position {values value floor} {
    set k [lsearch -bisect -real $values $value]
    foreach j [list $k [expr {$k + 1}]] {
        if {$j >= 0 && $j < [llength $values] && [near $value [lindex $values $j] $floor]} {
            return [list $j on]
        }
    }
    return [list $k off]
}

# facts of the block of width W (um), with the table's path and the block's index: a
# width that the table does not hold is refused, never scaled from another width
proc lookup::slice_block {handle w} {
    set info [info_of $handle]
    set path [dict get $info path]
    check_um w $w
    set widths [dict get $info widths]
    lassign [position $widths $w 0] k where
    if {$where ne "on"} {
        error "$path: width $w um is not a table width (widths [join $widths {, }] um)"
    }
    return [dict merge [block $handle $k] [dict create path $path width $k]]
}

# {facts il it} of the block of width W and the indices of l (um) and temp on its grid; kept
# for the next lookup at the same width, length and temperature
proc lookup::slice {handle l w temp} {
    variable found
    if {[info exists found($handle,$l,$w,$temp)]} { return $found($handle,$l,$w,$temp) }
    check_um l $l
    set facts [slice_block $handle $w]
    set path [dict get $facts path]
    check_number temp $temp
    set lengths [dict get $facts axes l]
    lassign [position $lengths [expr {$l * 1e-6}] 0] il where
    if {$where ne "on"} {
        error "$path: l $l um is not on the grid ([join [lmap v $lengths { format %g [expr {$v * 1e6}] }] {, }] um)"
    }
    set temps [dict get $facts axes temp]
    lassign [position $temps $temp 0] it where
    if {$where ne "on"} {
        error "$path: temp $temp is not on the grid ([join $temps {, }])"
    }
    return [set found($handle,$l,$w,$temp) [list $facts $il $it]]
}

# {index value ...} of the one or two grid points around a voltage; on the
# small-signal sub-grid when SMALL is set
proc lookup::around {info axis value small} {
    check_number $axis $value
    set values [dict get $info axes $axis]
    if {$small} {
        set points [dict get $info small $axis]
        set grid "small-signal sub-grid"
        if {[llength $points] == 0} {
            error "[dict get $info path]: no small-signal sub-grid on the $axis axis"
        }
        set values [lmap k $points { lindex $values $k }]
    } else {
        set points [lsearch -all $values *]
        set grid grid
    }
    lassign [position $values $value 1e-12] k where
    if {$where eq "on"} { return [list [lindex $points $k] [lindex $values $k]] }
    if {$k < 0 || $k >= [llength $values] - 1} {
        error "[dict get $info path]: $axis $value V is outside the $grid\
            [lindex $values 0] .. [lindex $values end] V"
    }
    set j [expr {$k + 1}]
    return [list [lindex $points $k] [lindex $values $k] [lindex $points $j] [lindex $values $j]]
}

# {slice rows} of one length and temperature of a block, its rows split when first used
proc lookup::rows_of {handle info il it} {
    variable texts
    variable slices
    set width [dict get $info width]
    set slice [expr {$il * [lindex [dict get $info sizes] 1] + $it}]
    if {![info exists slices($handle,$width,$slice)]} {
        lassign [lrange [dict get $info offsets] $slice $slice+1] from to
        set slices($handle,$width,$slice) [split [string range $texts($handle,$width) $from [expr {$to - 2}]] \n]
    }
    return [list $slice $slices($handle,$width,$slice)]
}

# refusal of an empty cell: row R of slice SLICE of a block
proc lookup::empty_cell {info slice row column} {
    set k [expr {$slice * [dict get $info per] + $row}]
    set path [dict get $info path]
    error "$path:[expr {[line_at $path [dict get $info start]] + $k}]:\
        ngspice gave no [lindex [header_names] $column] figure at\
        (l, temp, vsb, vds, vgs) = ([join [grid_point [dict get $info axes] $k] {, }]), so none is interpolated there"
}

# y at x from one or two {x y} points, as math::interpolate::interp-linear gives it
proc lookup::blend {points x} {
    if {[llength $points] == 2} { return [lindex $points 1] }
    lassign $points x0 y0 x1 y1
    if {$x0 + 0.0 > $x} { return $y0 }
    if {$x1 + 0.0 < $x} { return $y1 }
    if {$x < $x1} { return [expr {$y1 + ($y0 - $y1) * ($x - $x1) / double($x0 - $x1)}] }
    return [expr {double($y1)}]
}

# bilinear in vsb and vds at one VGS index of a slice's rows
proc lookup::plane {info slice rows column near_vsb near_vds vsb vds ig} {
    lassign [dict get $info sizes] - - - nd ng
    set by_vsb {}
    foreach {ib xb} $near_vsb {
        set by_vds {}
        foreach {id xd} $near_vds {
            set row [expr {($ib * $nd + $id) * $ng + $ig}]
            set value [lindex [split [lindex $rows $row] ,] $column]
            if {$value eq ""} { empty_cell $info $slice $row $column }
            lappend by_vds $xd $value
        }
        lappend by_vsb $xb [blend $by_vds $vds]
    }
    return [blend $by_vsb $vsb]
}

# {facts values} of a column along the VGS axis at one point of the other axes
proc lookup::curve {handle column l w temp vsb vds} {
    lassign [slice $handle $l $w $temp] info il it
    lassign [rows_of $handle $info $il $it] slice rows
    set near_vsb [around $info vsb $vsb 0]
    set near_vds [around $info vds $vds 0]
    set values {}
    for {set ig 0} {$ig < [lindex [dict get $info sizes] 4]} {incr ig} {
        lappend values [expr {double([plane $info $slice $rows $column $near_vsb $near_vds $vsb $vds $ig])}]
    }
    return [list $info $values]
}

# trilinear in vsb, vds and vgs; l and w in um
proc lookup::value {handle column l w temp vsb vds vgs} {
    set col [column $column]
    set small [expr {[kind $col] eq "small"}]
    lassign [slice $handle $l $w $temp] info il it
    lassign [rows_of $handle $info $il $it] slice rows
    set near_vsb [around $info vsb $vsb $small]
    set near_vds [around $info vds $vds $small]
    set near_vgs [around $info vgs $vgs $small]

    set by_vgs {}
    foreach {ig xg} $near_vgs {
        lappend by_vgs $xg [plane $info $slice $rows $col $near_vsb $near_vds $vsb $vds $ig]
    }
    return [expr {double([blend $by_vgs $vgs])}]
}

# ---------------------------------------------------------------- fingers

proc lookup::check_counts {nf m} {
    foreach {name count} [list NF $nf M $m] {
        if {![string is integer -strict $count] || $count < 1} {
            error "$name must be a positive integer, not '$count'"
        }
    }
}

# Gate voltage (V) that the table's one finger of width W needs beyond that of a group of NF
# fingers: the kit's threshold term in the total width (decks::vth_shift), zero for one finger.
proc lookup::shift {handle l w nf} {
    variable shifts
    check_counts $nf 1
    if {$nf == 1} { return 0.0 }
    if {[info exists shifts($handle,$l,$w,$nf)]} { return $shifts($handle,$l,$w,$nf) }
    set info [info_of $handle]
    if {![dict exists $info device]} { error "[dict get $info path]: the table was not opened by device" }
    lassign [split [dict get $info corner] _] process
    set shifts($handle,$l,$w,$nf) [decks::vth_shift [dict get $info device] $process $l $w $nf]
    return $shifts($handle,$l,$w,$nf)
}

# a device's own figure: nf fingers of width w, m times, at the group's own gate voltage
proc lookup::scaled {handle column nf m l w temp vsb vds vgs} {
    check_counts $nf $m
    check_number vgs $vgs
    set vgs [expr {$vgs + [shift $handle $l $w $nf]}]
    set value [value $handle $column $l $w $temp $vsb $vds $vgs]
    if {[string match {*/w\[*} [lindex [header_names] [column $column]]]} {
        set value [expr {$value * $w * 1e-6 * $nf * $m}]
    }
    return $value
}

# drain current (A) of nf fingers of width w, m times, at the group's own gate voltage: the
# id/w curve along VGS interpolated in its logarithm, so that it is the inverse of vgs_at
proc lookup::current {handle nf m l w temp vsb vds vgs} {
    check_counts $nf $m
    check_number vgs $vgs
    set at [expr {$vgs + [shift $handle $l $w $nf]}]
    lassign [curve $handle [column id/w] $l $w $temp $vsb $vds] info curve
    lassign [around $info vgs $at 0] k0 g0 k1 g1
    set c0 [lindex $curve $k0]
    if {$k1 eq ""} { return [expr {$c0 * $w * 1e-6 * $nf * $m}] }
    set c1 [lindex $curve $k1]
    if {$c0 <= 0 || $c1 <= 0} {
        error "[dict get $info path]: id/w is not positive at vgs $g0 to $g1 V at l $l um, w $w um, temp $temp, vsb $vsb, vds $vds"
    }
    set density [expr {exp([blend [list $g0 [expr {log($c0)}] $g1 [expr {log($c1)}]] $at])}]
    return [expr {$density * $w * 1e-6 * $nf * $m}]
}

# VGS of a target, log-interpolated; for a group of NF fingers the group's own VGS
proc lookup::vgs_at {handle column target l w temp vsb vds {nf 1}} {
    set col [column $column]
    set name [lindex [header_names] $col]
    if {[kind $col] eq "small"} {
        error "vgs_at takes a dc column, not the small-signal column $name"
    }
    check_number target $target
    lassign [curve $handle $col $l $w $temp $vsb $vds] info curve
    set vgs [dict get $info axes vgs]
    set path [dict get $info path]

    set low  [tcl::mathfunc::min {*}$curve]
    set high [tcl::mathfunc::max {*}$curve]
    set where "at l $l um, w $w um, temp $temp, vsb $vsb, vds $vds"
    if {$target < $low || $target > $high} {
        error "$path: target $target is outside the $name range $low .. $high $where"
    }
    foreach c0 [lrange $curve 0 end-1] c1 [lrange $curve 1 end] \
            g0 [lrange $vgs 0 end-1] g1 [lrange $vgs 1 end] {
        if {$target < min($c0, $c1) || $target > max($c0, $c1)} { continue }
        if {$c1 <= $c0} {
            error "$path: $name does not rise with vgs from $g0 to $g1 V $where"
        }
        if {$c0 <= 0} {
            error "$path: $name is not positive at vgs $g0 V $where"
        }
        set vgs [blend [list [expr {log($c0)}] $g0 [expr {log($c1)}] $g1] [expr {log($target)}]]
        return [expr {$vgs - [shift $handle $l $w $nf]}]
    }
    error "$path: no vgs step brackets $name $target $where"
}

# ---------------------------------------------------------------- worst corner

# sense and handle list
proc lookup::check_pick {handles sense} {
    if {$sense ni {max min}} { error "sense must be max or min, not '$sense'" }
    if {[llength $handles] == 0} { error "no table handles to compare" }
}

# {handle value} of the greatest (max) or least (min) value; ties keep the first
proc lookup::pick {handles sense values} {
    set best {}
    foreach handle $handles value $values {
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1])
                        || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $handle $value]
        }
    }
    return $best
}

proc lookup::worst {handles column sense l w temp vsb vds vgs} {
    check_pick $handles $sense
    set values [lmap handle $handles { value $handle $column $l $w $temp $vsb $vds $vgs }]
    return [pick $handles $sense $values]
}

# the corner that needs the most (max) or least (min) VGS for an id/w target
proc lookup::vgs_worst {handles target sense l w temp vsb vds} {
    check_pick $handles $sense
    set values [lmap handle $handles { vgs_at $handle id/w $target $l $w $temp $vsb $vds }]
    return [pick $handles $sense $values]
}
