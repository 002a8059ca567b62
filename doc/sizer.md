# Sizer of the read-out amplifier

## 1. Description

`tclsh tcl/sizer.tcl size` (`make size`) chooses the currents, the length and finger count of each
device group, the degeneration and the integrating capacitor of the read-out amplifier, so that
every binding row of the specification holds with 10 % of margin at all 11 sign-off corners. It
works on the device tables (doc/tables.md) through the equation layer (doc/equations.md). ngspice
runs only once the design is chosen, to hold every device of it against a fresh simulation at
its solved bias (section 5). The sizing procedure is `tcl/readout.tcl`. The command writes the chosen design to
build/sizing/sizes.tcl and its report to build/sizing/sizing.md. With `--write` it also draws the
amplifier's schematics, writes every size into them through xschem, and reads each size back from
their netlist (section 5).

`make size` runs it with `--write` and copies the report to reports/sizing.md and the sized
schematics and symbols to design/readout/, where they are committed. CI runs the same command into
build/sizing, and signoff's `[[rebuilt]]` entries hold the committed report, schematics and
symbols equal to the ones just written.

The bias cell is not drawn yet, so its current is the seed's assumption and it is not sized
(section 7).

## 2. Inputs

The command's options are listed below.

| option | default | content |
|---|---|---|
| --spec | signoff/readout.limits.toml | corners and rows of the specification |
| --tables | build/tables | the tables of `make tables` |
| --design | design/readout/paper.tcl | the seed: topology, node voltages, load, output range, bias cell and first sizes |
| --out | build/sizing | folder of sizes.tcl, sizing.md and, with --write, the schematics |
| --write | off | draw the schematics, write the sizes into them and read them back |
| --pending | signoff/pending | open list whose misses:sizer: rows name the groups that may miss the fresh runs' bounds |

The seed gives what the search does not vary: Vref (0.78 V), the fold nodes and mirror drains
that the boosters and the bias cell hold, the 1 pF load, the output range, the finger width of
10 um, the boosters' tails, the bias cell's resistor and current, and the integrator's full-scale
charge. Its sizes are the search's starting point. The full-scale charge is 0.3 pC by default,
which with the 0.3 V output swing gives the 1 pF that the specification's GBW row is written
into.

The specification is refused, with the file named, where its kit is not sky130 (the kit of the
tables), where a row has no name, no figure or no bound, where a bound is no number, and where a
binding row (one without `stretch = true`) has no evaluator. The evaluators are listed below.

| row | figure of `equations::amplifier` | judged |
|---|---|---|
| dc_gain | gain_db and gain_low_db, at out = Vref and Vref - 0.3 V | at least the bound |
| gbw | gbw, the loop's unity-gain frequency | at least the bound |
| phase_margin | pm | at least the bound |
| input_noise | noise_floor, with the resistor body and the bias lines | at most the bound |
| supply_current | current, amplifier and bias cell, moved with the resistor corner | at most the bound |
| offset | offset_3sigma, the systematic part plus 3 sigma | at most the bound's magnitude |

## 3. Constraints and objective

A design is kept only where, at every corner of the search, each row lies 10 % past its bound
(GBW at least 22 MHz, noise at most 22.5 nV/rtHz, current at most 135 uA), every device keeps
50 mV past VDSAT over the output range and at each booster's working point, each booster's gain
is at least 30, and the loops over the whole band meet the three rules below, each with the same
10 % of margin (architecture section 8). Among the kept designs the sizer takes the least supply
current at tt and 27 C, then the least area (gate area of every device, the degeneration's
resistor area and the compensation plates).

| rule | held in the search | reason |
|---|---|---|
| the main loop in unity feedback crosses 1 once from 100 kHz to 10 GHz | one crossing | a loop gain that rises above 1 again past its first crossing rings or oscillates there, whatever the phase margin at the first crossing says (design review E21) |
| the main loop's gain margin, minus the greatest \|T\| where its phase passes -180 deg | 11 dB (10 dB and 10 %) | with 10 dB the loop gain stays under a third of 1 where the feedback turns positive, so the kit's and the layout's spread cannot bring it to 1 |
| each booster's local loop (booster, output cascode, held node), broken between the booster's output and the cascode's gate with the main loop closed | 66 deg (60 deg and 10 %) of phase margin | a local loop near 0 deg oscillates on its own: the sizing of b5cb59c had -7 to +6 deg and rang at 94 to 140 MHz (E21) |

The earlier booster rule of architecture section 8, each booster's own unity-gain frequency
between three times the main loop's and the held node's pole, is no longer a rule of the search.
The sizing of b5cb59c met it at every corner and oscillated, and no sizing of the search's space
meets both it and the local-loop rule: with the held node's pole at 117 to 224 MHz (f2, ss_85 to
ff_m40), a local loop of 66 deg crosses 1 well under the pole, while three times the main loop's
unity-gain frequency is 67 to 126 MHz. The sized boosters therefore sit on the other side of the
main loop's unity-gain frequency: in the sizing of 3f460f8 booster P's local loop crosses 1 at
about 0.2 times it and booster N's at 0.7 to 0.85 times it (reports/sizing.md section 3). Booster
P's doublet, 5 to 12 MHz, and booster N's, 18 to 36 MHz, lie under the main loop's unity-gain
frequency, so a step leaves a slow part that settles with about 1 / (2 pi 5 MHz) = 32 ns; its
size against the integrator's settling error is judged by the step bench of the top cell, not
built yet (benches:step).

The integrating capacitor (cap_mim_m3_1) is the least square plate, on a 0.1 um step from 2 to
30 um (the largest plate of the kit's Magic generator), whose capacitance at every corner is at
least the full-scale charge over the output swing. Full scale then never takes the output below
Vref - 0.3 V, and the ff corners (cap low) set the plate. The capacitance is the area, perimeter
and corner terms of the cap_mim_m3_1 table (doc/tables.md). A charge that needs more than the
30 um plate is refused with the capacitance named.

## 4. Method

The search runs in the steps below, and each step's count is printed in the report.

1. Headroom. The seed is evaluated at every corner over the output range, and the run stops with
   the device, the corner, the output voltage and its VDS - VDSAT named where a device has less
   than 50 mV past VDSAT.
2. Rounds at the search corners, first ss_85, ff_85 and fs_85. In each round:
   - each group in turn takes the candidate of least current, then least area, that keeps every
     constraint at the search corners; a design that does not yet meet them all takes, group by
     group, the candidate nearest to meeting them (the sum of its shortfalls, each as a share of
     its bound), for up to three passes;
   - the main stage's currents and degeneration come from a grid of 60 points (pair current,
     branch current and the count of 5p73 segments in parallel), tried in order of supply current,
     the first that meets every constraint taken, or, where none does, the one nearest to meeting
     them, which the groups then take on;
   - the groups are swept once more for area.
3. The whole check at all 11 corners. A corner where the design falls short joins the search
   corners, and another round starts, up to four.

The groups and their candidates are listed below. Every finger is 10 um wide. A booster's branch
carries half of its pair's current. A compensation capacitor is a square cap_mim_m3_1 plate of the
given side.

| group | lengths (um) | finger counts or currents |
|---|---|---|
| booster P and booster N current | | 5, 5.5, 6, 6.25, 6.5, 7 and 7.5 uA |
| the output's compensation capacitor CCO | sides 10, 12, 14, 16, 17, 18, 19, 20, 22, 24 | |
| booster P's and booster N's compensation capacitors CCP, CCN | sides 4, 6, 8, 10, 12, 14, 17, 20, 24, 28 | |
| main pair | 0.5, 1, 2 | 4, 6, 8, 10, 12 |
| main tail | 1, 2, 4 | 1, 2, 3, 4, 6 |
| main folding source | 1, 2, 4 | 12, 16, 20, 24, 28, 32 |
| main pfet cascode | 0.5, 1 | 3, 4, 5, 6, 8, 10 |
| main nfet cascode | 0.5, 1 | 1, 2, 3, 4 |
| main mirror | 0.5, 1, 2 | 2, 3, 4, 6 |
| booster P pair, folding source, cascode, mirror | 0.5 or 1, 1 or 2, 0.5 or 1, 0.5 or 1 | 1 to 3, 2 to 8, 1 to 3, 1 or 2 |
| booster N pair, folding sink, cascode, mirror | 0.5 or 1, 1 or 2, 0.5 or 1, 0.5 or 1 | 1 to 3, 1 to 4, 1 or 2, 1 or 2 |
| pair current | | 16 to 24 uA in 2 uA steps |
| branch current | | 9, 9.5, 10, 10.5, 11 and 12 uA |
| degeneration | 5 | 2 or 4 segments of res_xhigh_po_5p73 in parallel on each side |

The count of segments is even, because the layout's common-centroid stack (A B B A) cannot give
an odd count a shared centroid. The seed's three segments are only a starting point.

Architecture section 8 asks for closed forms at the worst corner to fix the currents and R. The
sizer takes them from the grid instead, tried in order of current against the equation layer's
figures, because the noise, the loop and the boosters' rule interact too closely for a closed
form to land inside the 10 % margin.

An evaluation is one run of `equations::amplifier` at one corner. The whole band of the three
loops (`equations::whole_band`, 100 kHz to 10 GHz at 8 points a decade, about 150 ms) is solved
only where every other rule holds at that corner, so that a design short elsewhere does not pay
for it; its shortfalls then count in the design's deficit like any other. The equation layer keeps each
device's operating point and small-signal figures, each stage's points, the boosters' networks
and the bias lines' transfers by their whole inputs (`equations::remember`). One evaluation asks
for the same stage about forty times, and a group's sweep leaves the other groups' points as
they were. The loop's and each booster's unity-gain frequency are found by regula falsi on
ln|T| against ln f (`equations::crossing`), in about 9 solves where bisection took 42. These
changes left every figure of the design within 1e-10 of the earlier bisection's. The time an
evaluation takes is given in section 6.

## 5. Outputs

sizes.tcl holds the chosen design in the form of design/readout/paper.tcl, as a Tcl variable
`sizing`, with the integrator's plate added. sizing.md has seven sections: the method with its
counts, the sizes, currents and capacitors, the figures at every corner (the tables of
`make paper`, each booster's local loop, the main loop's crossings, gain margin and peak over the
whole band, and Vref, the output range and the ten bias lines at every corner), each binding row's worst corner and margin, the figures at 1.08 and 1.32 V, and
each planted fault's predicted figure at its worst corner and at every corner. At 1.08 and 1.32 V
the fold nodes, which the bias cell sets from vdd, move with the supply, and a corner where a
device falls outside the tables is named with that device. These two supplies gate nothing. The
seventh section holds the fresh runs described below, and the eighth the bias cell (section 5.1).

Every device of the chosen design is then simulated by ngspice at the terminal voltages that the
equation layer solved for it (`tcl/fresh.tcl`): the main stage with out at Vref and each booster
at its own output, both sides of each group, at every corner of the specification. One deck a
corner is written and run under OUT/fresh/CORNER, one after the other, with the corner's section
loaded as the tables load it and signoff's start-up lines. Each instance is drawn as the
schematic draws it (L, W of all fingers and nf) and has a source of its own on every terminal,
an nfet's source at 0 V and a pfet's at vdd, so that the group's gate voltage, including the
kit's threshold term of its total width (doc/tables.md section 3.4), is applied as the bias cell
must give it. The error of a figure is (sizer - fresh) / fresh, and a group's figure at a corner
is the worse of its two sides. The bounds are listed below.

| figure | bound |
|---|---|
| drain current | 2 % |
| gm | 3 % |
| gds | 10 % |

A group past a bound at a corner fails the size command unless the pending file lists it as
`misses:sizer:GROUP-CORNER` with its figures, and a listed group that holds, a row of an unknown
group or corner, a row without a figure and a row listed twice fail it too. The command still
writes its report and files first. tests/all.tcl leaves these rows to the size command. A
missing log, an Error line, a figure that is missing, printed twice or no number and a log
without its closing line stop the command. The report gives the worst error of each figure with
its group, side and corner, and each group's worst error of each figure over the corners.

With `--write` the sizer writes the schematics in three steps.

1. `design/readout/draw.tcl` draws the topology into OUT/drawn: readout_pair with as many 5p73
   (or other kit width) segments in parallel on each side as the design has, readout_boost_p,
   readout_boost_n, readout_ota, and readout_bias with as many segments in series in R1 and R6
   as its core has, each with its symbol. Every device is placed with the kit
   symbol's default size, and nets are joined by labels on the pins.
2. For every instance the drawn model is checked against the design's device, and L, W (all
   fingers) and nf, or a resistor's L, are written by xschem's `setprop` and saved by `saveas`
   in batch as OUT/CELL.sch (`tcl/xschem.tcl`). Each value is read back from the saved file.
3. OUT/readout_ota.sch and OUT/readout_bias.sch are netlisted by xschem with their cells, and
   every written size is read back from the netlists' subcircuits.

The cells and their instances are listed below. Each group has one device on each side (1 and 2).

| cell | instances | sized from |
|---|---|---|
| readout_pair | M1, M2 and dummies MD1, MD2 (one finger at the pair's L) | main pair |
| readout_pair | R1a, R1b, ... from s1 to sm, R2a, R2b, ... from sm to s2 | main res |
| readout_ota | MT, MF, MPC, MNC, MM | main tail, fold, pcas, ncas, mirror |
| readout_ota | xpair, xbp, xbn | the three cells |
| readout_ota | CCO (out to vss), CCP (gp to vdd), CCN (gn to vss), cap_mim_m3_1 W and L | main cout, booster P's and booster N's cc |
| readout_boost_p, readout_boost_n | M, MT, MF, MC, MM | the booster's pair, tail, fold, pcas, mirror |
| readout_bias | every device, R1a, ... and R6a, ... (0p35 segments), CC6 | the bias group (section 5.1) |

The integrating capacitor's W and L are in sizes.tcl and the report. They go into readout_int.sch
when that cell is drawn.

### 5.1 The bias cell

The bias group (`tcl/bias.tcl`) is sized in two steps. Before the search, the core: the segments
of R1 and R6 that carry the seed's loop currents at tt_27 (0.66 and 0.70 uA), and the PTAT share of
the sum that makes it equal at -40 and 85 C at tt with the resistor's drift of the model card
restored, from both loops as their mirrors close them (doc/equations.md section 7). The VGS/R
mirror keeps the core's split (4): MP7 and the sum's MPS2 take that many fingers to MP6's one, so
that R6 is sized with M6 on a quarter of its current (doc/design.md section 8.6). After the search,
the cell for the design found: the unit of the feeders (0.1 uA a finger of MNS), the two levels,
each cascode line's replica and feeder (the held node within 2 mV of its target at tt_27, on the
least current), and each current line's replica, cascode and feeder (the device's current within
3 % of the design's at its own VDS, on the least current). The search does not see the cell: it
takes the seed's 15 uA for it and moves every current with the resistor's corner (design review
D2).

The cell is then predicted at every corner (`bias::predict`): the summed current as simulated and
with the drift restored, every line, the current that each current line gives its device at the
device's own VDS, the node that each cascode line holds, and the cell's current from vdd. The report's
section 8 lists them, and the equation layer's figures scaled by the cell's summed current alone,
which leave out the lines' errors and so are not the drawn cells' figures; sizing_corners.csv
(committed as reports/sizing_corners.csv, held by [[rebuilt]]) gives the benches their design at
each corner: the summed current, each line, and the current of each device group of the amplifier,
the tail, the fold and the branch between them. The planted fault native_bias_moved (MNAT with four
times its fingers) is predicted on the n-cascode lines at every corner.

## 6. Run figures

The figures below are those of `make bench-size` at b541a5d, which runs the command of CI's size
stage on one core and wrote the committed report, on the tables of `make tables` from the table
code of 1398fc9. The design is that of 3f460f8, whose `.ci/run` on a clean clone gave the same
design and report, apart from the count of passes (its size stage: 421.4 s on a machine of 8
cores).

| item | figure |
|---|---|
| evaluations at one corner | 5236, in 2 rounds (reports/sizing.md section 1) |
| time on one core (`make bench-size`, with the schematics and the fresh runs) | 459.5 s, 88 ms an evaluation with the table loads, the report, the schematics and the fresh runs |
| peak resident memory | 1044 MB (GNU time's, the sizer's tclsh) |
| supply current at tt, 27 C | 106.0 uA (the hand sizing: 113.5 uA) |
| gate, resistor and compensation area | 2781 um2, of which 1072 um2 are the three compensation plates |
| worst margins | offset 10.1 % (ss_m40), phase margin 11.1 % (ff_85), noise 12.2 % (ss_85), current 16.9 % (ff_85), GBW 30.5 % (ss_85) |
| whole band | one crossing of 1 at every corner, gain margin 19.5 dB at least (ff_85), local loops 84.5 deg (booster P, ff_m40) and 73.7 deg (booster N, ff_85) at least |
| least saturation slack | 1.4 mV past the 50 mV rule (output pfet cascode, ff_85) |
| integrating capacitor | cap_mim_m3_1 of 23.7 x 23.7 um, 1.0045 pF at ff and 1.2786 pF at ss |
| schematics written | 4, with 116 sizes read back from the netlist |
| fresh runs, worst errors | drain current +1.75 % and gm +1.74 % (boost_n.pcas side 2, ff_m40), gds -4.01 % (main.fold side 1, fs_85); every group within its bounds at every corner |

The size command of the bias cell's change (the same search, then the bias cell sized for its
design, its predictions at 11 corners, and the design's figures on the cell's currents) ran in
638 s on one core, 635.4 s of it counted by the command, with 1407 MB of peak memory (GNU time, on
the tree of 241d697), and in 865.9 s in `.ci/run` on a clean clone of c9b8752 (8 cores, a run whose
table stage took 194.9 s against 163.2 s at 1552875 on unchanged table code); the search gave the
same 5236 evaluations and the same design.
The bias cell adds 177 sizes to those read back, 293 in all. The bias cell, drawn for this design,
draws 20.96 uA from vdd at tt_27 against the 15 uA that the search assumes (reports/sizing.md
section 8).

The kit's width term moved every group's gate voltage by at most 1.9 mV, and the search took
another path from it. At f2f3576 (2084 evaluations, 175.9 s on one core) one group sweep ran
out of its three passes, the first round fell short at two corners, and the second searched at
five. Here three group sweeps ran out of their passes (two in the first round and one in the
second), and the first round's design fell short at all 11 corners, so the second searched at
every corner. The reports up to f2f3576 counted a sweep that ran out of passes as four passes;
the count now stops at three. The design it found draws 2 uA less than that of f2f3576 (108.0 uA) with a pair of L 1 um
and 6 fingers in place of L 0.5 um and 10 fingers. The goal of architecture section 8 (about
2,000 evaluations in under 60 s on one core) is not met (design review C7). At 1.08 V the output
pfet cascode has 40 mV at the top of the output range, outside the tables, at every corner, so
that supply has no figures (design review E19).

The planted faults are predicted as listed below, at their worst corner. The report lists each
at every corner.

| fault | row | predicted figure | bound | result |
|---|---|---|---|---|
| pair_w_half | input_noise | 23.82 nV/rtHz (ss_85) | at most 25 | predicted to survive |
| degeneration_double | gbw | 22.79 MHz (ss_85) | at least 20 | predicted to survive |
| native_bias_moved | bias_cascode (project's own) | +55.9 mV on bias_ncas (sf_m40) | within 20 mV | predicted to be caught |

The predicted survivors stay as they are, and the design is not weakened to catch them (design
review R6). degeneration_double was predicted to be caught on the sizing of f2f3576 (19.52 MHz);
the present sizing's GBW at ss_85 is 26.1 MHz against 22.3 MHz there, and the fault's figure
rose with it.

## 7. Not built yet

The search does not see the bias cell: it takes the seed's 15 uA and moves every current with the
resistor's corner, and the equation layer's figures scaled by the drawn cell's summed current miss
the search's margins at three corners (reports/sizing.md section 8, design review D2,
`sizer:size`). The integrator cell readout_int is not drawn yet, so the capacitor's plate is
reported and not written into a schematic.

## 8. Tests

tests/sizer.test holds the picker's choice with unequal candidates in both orders (least current,
then least area, and the order of three), a row 1 % short of its target refused and one 0.1 %
inside kept (noise and GBW), a device under the saturation margin and a booster under the gain of
30, the whole-band rules just past each bound (two crossings against one, a gain margin of 10.99
against 11.01 dB, a local phase margin of 65.9 against 66.1 deg on either booster) and whole-band
figures without the local margins refused, the sum of the shortfalls, the specification refused for each garbled case of
tests/cases/sizer/ and for the kit nokit, the locked limits file read whole (6 binding rows, 3
stretch rows, 11 corners), copies of it cut inside the slew row's unit string and inside its
`min = 10` refused by both readers with the cut named (spec-cut-*), and ten garbled values
refused (spec-garbled-*), a seed with no headroom stopped with its device and
corner named, a small search at tt_27 that keeps the least current and the least mirror, the
sizes file read back, the planted faults against hand figures (the pair's fingers halved, R1 + R2
doubled within 0.1 %), the report's sections, and the command line with a table folder that has
no tables, the nokit specification and a bad option.

For the capacitor it holds the plate formula against the table's own .ac runs of 10 x 40 and
20 x 20 um plates at tt, ss and ff (within 0.1 %) and against a hand sum at tt, a charge 0.01 %
inside a step kept and one 0.1 % past it taking the next step, the corner of least capacitance
setting the plate in either order of the corners, a charge just past the 30 um plate refused, and
a garbled charge, a zero swing and a seed without its charge refused. For the write-back it holds
the schematic sizes of each cell's instances, a W with decimals, a degeneration in series
refused, the whole round trip (draw, setprop and saveas, netlist, and 116 sizes read back, the three
compensation plates among them), a
design whose device differs from the drawn one refused with the instance named, and the netlist
reader of tcl/netlist.tcl, which the layout script and tcl/vgs.tcl share (two subcircuits read
apart and merged, a device outside a subcircuit and an unclosed subcircuit refused). A change to
an instance that the schematic lacks, and a netlist in which xschem marks a symbol as missing, are
refused in tests/xschem.test.

tests/fresh.test holds the fresh runs: each bound just past and just inside (2.01 and 1.99 % for
the drain current, the same at 3 and 10 %, both signs), the worse side and the worst group and
corner picked from unequal errors in both orders, a missing log and logs with an Error line, a
figure that is no number, a missing instance, a figure printed twice and no closing line, each
refused, an unlisted miss, a listed miss, a listed row that holds and garbled rows (no
GROUP-CORNER form, an unknown group or corner, no figure, listed twice), the deck's senses (eight
fingers drawn as W 80 um, nf 8, and a pfet's sources at vdd), and, as a second simulation, one
nfet and one pfet point on the table grid at tt_1v2 whose fresh figures are the table's own
within 0.01 %. tests/runner.test holds a misses:sizer: row left to the size command and the
look-alike rows that the runner still refuses.

tests/draw.test draws the four cells and holds every device's nodes against the equation layer's
own network (`equations::terminals`) and the booster check circuits, and refuses garbled options.
tests/readout_ota.test simulates the sized schematic's loop at tt_27, ss_85 and ff_85 and holds
its unity-gain frequency (5 %), phase margin (1.5 deg), fold nodes, mirror drains (25 mV) and
output (1 mV) against the equation layer's figures of the same sizes (doc/design.md section 7.6).
It reads the main loop and each booster's local loop from 1 kHz to 10 GHz by probes and holds
the equation's crossings (10 %), gain margin (3 dB) and local phase margins (5 deg) to them, and
it steps inp by 10 mV in unity feedback at all 11 corners: from 320 ns to 1.2 us the output's
peak-to-peak must stay under 1 mV and the output must end within 1 mV of Vref + 10 mV. A
deliberate test bug (tests/faults/local_loop_dropped.patch), which takes the held node out of the
boosters' drive in a copy of the equation layer, makes the local-loop check fail
(fault-local-loop).
