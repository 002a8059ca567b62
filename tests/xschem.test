# ------------------------------------------------------------------------------
# xschem.test    schematic attributes through xschem in batch
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/xschem.tcl
set work [file join $root build test-xschem]
file delete -force $work
file mkdir $work
set pair [file join $work readout_pair.sch]
file copy design/readout/readout_pair.sch $pair

# ---------------------------------------------------------------- reading

test read-instances {the pair's schematic holds its two devices, two dummies and four resistor segments a side} -body {
    lsort [lsearch -all -inline -regexp [dict keys [xschem::instances $pair]] {^[MR]}]
} -result {M1 M2 MD1 MD2 R1a R1b R1c R1d R2a R2b R2c R2d}

test read-property {a property is read with its quotes taken off} -body {
    list [xschem::property $pair M1 model] [xschem::property $pair M1 nrd]
} -result {nfet_01v8_lvt {'0.29 / W'}}

test read-no-instance {a property of an instance that is not there is refused} -body {
    xschem::property $pair M9 W
} -returnCodes error -match glob -result {*: no instance M9}

test read-no-file {a missing schematic is refused} -body {
    xschem::instances [file join $work none.sch]
} -returnCodes error -match glob -result {no schematic *}

test read-garbled {an instance record that never closes is refused} -body {
    set f [open [file join $work garbled.sch] w]
    puts $f "v \x7bxschem version=3.4.7 file_version=1.2\x7d\nC \x7bsky130_fd_pr/nfet_01v8_lvt.sym\x7d 0 0 0 0 \x7bname=M1\nL=0.5"
    close $f
    xschem::instances [file join $work garbled.sch]
} -returnCodes error -match glob -result {*: an unfinished instance record}

# ---------------------------------------------------------------- writing

test write-round-trip {W and nf set by setprop and saveas come back from the schematic and from its netlist} -body {
    set out [file join $work sized readout_pair.sch]
    file mkdir [file dirname $out]
    xschem::write $pair {M1 W 40 M1 nf 4 M2 W 40 M2 nf 4} $out
    set spice [xschem::netlist $out [file join $work netlist]]
    set f [open $spice]; set text [read $f]; close $f
    list [xschem::property $out M2 W] [regexp -line {^XM1 .* W=40 nf=4 } $text] [regexp -line {^XM2 .* W=40 nf=4 } $text] \
         [regexp -line {^XMD1 .* W=10 nf=1 } $text]
} -result {40 1 1 1}

test write-no-instance {a change to an instance that the schematic lacks is refused before xschem runs} -body {
    xschem::write $pair {M9 W 40} [file join $work never.sch]
} -returnCodes error -match glob -result {*: no instance M9}

test write-odd-changes {changes that are not in threes are refused} -body {
    xschem::write $pair {M1 W} [file join $work never.sch]
} -returnCodes error -result {changes come in threes: instance key value}

test write-unwritable {a save into a folder that does not exist is an error, never a silent pass} -body {
    xschem::write $pair {M1 W 40} [file join $work no folder out.sch]
} -returnCodes error -match glob -result {*}

# readout_ota.sch alone in a folder: its three cells' symbols are missing, and xschem exits with
# 0 on it (with 1 on the drawing before the compensation capacitors), so only the netlist's own
# markers show it
test netlist-missing-symbol {the amplifier's schematic without its cells beside it is refused, its three missing
        symbols counted from the netlist} -body {
    set alone [file join $work alone]
    file mkdir $alone
    file copy -force design/readout/readout_ota.sch $alone
    xschem::netlist [file join $alone readout_ota.sch] [file join $work missing]
} -returnCodes error -match glob -result {xschem netlist * misses 3 symbols: *IS MISSING*}

cleanupTests
