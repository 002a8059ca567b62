# ------------------------------------------------------------------------------
# planted.tcl    a copy of tcl/ with a deliberate test bug of tests/faults/ applied
# ------------------------------------------------------------------------------

# Copies tcl/*.tcl of ROOT into WORK/faults/NAME/tcl, NAME the patch's own, applies PATCH (a path
# under ROOT) to the copy and returns the copy's folder. A patch that does not apply is an error.
proc planted_copy {root work patch} {
    set dir [file join $work faults [file rootname [file tail $patch]]]
    file delete -force $dir
    file mkdir [file join $dir tcl]
    foreach path [glob [file join $root tcl *.tcl]] { file copy $path [file join $dir tcl] }
    exec patch -s -d $dir -p1 -i [file join $root $patch]
    return $dir
}
