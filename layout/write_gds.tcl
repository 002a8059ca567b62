# ------------------------------------------------------------------------------
# write_gds.tcl    GDS of one Magic cell
# ------------------------------------------------------------------------------

# cell from the environment
if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "write_gds.tcl: environment variable CELL is not set"
    exit 1
}
set cell $env(CELL)
if {![file readable $cell.mag]} {
    puts stderr "write_gds.tcl: $cell.mag not found in [pwd]"
    exit 1
}

# load, expand, write
if {[catch {
    drc off
    load $cell
    select top cell
    expand
    gds write $cell
} err]} {
    puts stderr "write_gds.tcl: $err"
    exit 1
}

# output present
if {![file exists $cell.gds]} {
    puts stderr "write_gds.tcl: Magic wrote no $cell.gds"
    exit 1
}
quit -noprompt
