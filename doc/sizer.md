# Sizer of the read-out amplifier

## 1. Description

`tclsh tcl/sizer.tcl size` (`make size`) chooses the currents, the length and finger count of each
device group and the degeneration of the read-out amplifier, so that every binding row of the
specification holds with 10 % of margin at all 11 sign-off corners. It works on the device tables
(doc/tables.md) through the equation layer (doc/equations.md) and never runs ngspice. The sizing
procedure is `tcl/readout.tcl`. The command writes the chosen design to build/sizing/sizes.tcl
and its report to build/sizing/sizing.md, and `make size` copies the report to reports/sizing.md,
which is committed. CI runs the sizer into build/sizing, and signoff's `[[rebuilt]]` holds the
committed report equal to the one just written.

The sizes are not yet written into the xschem schematics, and the integrating capacitor and the
bias cell are not sized yet (section 7).

## 2. Inputs

The command's options are listed below.

| option | default | content |
|---|---|---|
| --spec | signoff/readout.limits.toml | corners and rows of the specification |
| --tables | build/tables | the tables of `make tables` |
| --design | design/readout/paper.tcl | the seed: topology, node voltages, load, output range, bias cell and first sizes |
| --out | build/sizing | folder of sizes.tcl and sizing.md |

The seed gives what the search does not vary: Vref (0.78 V), the fold nodes and mirror drains
that the boosters and the bias cell hold, the 1 pF load, the output range, the finger width of
10 um, the boosters' tails and the bias cell's resistor and current. Its sizes are the search's
starting point.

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
is at least 30, and each booster's unity-gain frequency lies between 3 times the loop's and the
pole of the node it holds (architecture section 8). Among the kept designs the sizer takes the
least supply current at tt and 27 C, then the least area (gate area of every device and the
degeneration's resistor area).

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
   - the main stage's currents and degeneration come from a grid of 90 points (pair current,
     branch current and the count of 5p73 segments in parallel), tried in order of supply current,
     the first that meets every constraint taken;
   - the groups are swept once more for area.
3. The whole check at all 11 corners. A corner where the design falls short joins the search
   corners, and another round starts, up to four.

The groups and their candidates are listed below. Every finger is 10 um wide. A booster's branch
carries half of its pair's current.

| group | lengths (um) | finger counts or currents |
|---|---|---|
| booster P and booster N current | | 5, 5.5, 6, 6.25, 6.5, 7 and 7.5 uA |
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
| degeneration | 5 | 2, 3 or 4 segments of res_xhigh_po_5p73 in parallel on each side |

Architecture section 8 asks for closed forms at the worst corner to fix the currents and R. The
sizer takes them from the grid instead, tried in order of current against the equation layer's
figures, because the noise, the loop and the boosters' rule interact too closely for a closed
form to land inside the 10 % margin.

An evaluation is one run of `equations::amplifier` at one corner. The equation layer keeps the
operating points, the small-signal figures and the boosters' networks of a stage by their whole
inputs (`equations::remember`), because one evaluation asks for the same stage about forty
times. `make bench-size` at f3e103e gives 126 ms an evaluation (section 6).

## 5. Outputs

sizes.tcl holds the chosen design in the form of design/readout/paper.tcl, as a Tcl variable
`sizing`. sizing.md has six sections: the method with its counts, the sizes and currents, the
figures at every corner (the tables of `make paper`), each binding row's worst corner and margin,
the figures at 1.08 and 1.32 V, and each planted fault's predicted figure. At 1.08 and 1.32 V the
fold nodes, which the bias cell sets from vdd, move with the supply, and a corner where a device
falls outside the tables is named with that device. These two supplies gate nothing.

## 6. Run figures

The figures below are those of `make size` and `make bench-size` at f3e103e, on the tables of
`make tables` from the table code of 1398fc9. tests/sizer.test passes whole at the same commit
(`tclsh tests/all.tcl`, 438 passed, 0 failed).

| item | figure |
|---|---|
| evaluations at one corner | 1563, in 2 rounds (reports/sizing.md section 1) |
| time on one core (`make bench-size`) | 196.3 s, 126 ms an evaluation |
| supply current at tt, 27 C | 110.0 uA (the hand sizing: 113.5 uA) |
| gate and resistor area | 1649 um2 |
| worst margins | noise 10.9 % (ss_85), offset 10.2 % (ss_m40), phase margin 13.4 % (ff_85), current 13.7 % (ff_85) |
| least saturation slack | 3.2 mV past the 50 mV rule (output pfet cascode, ff_85) |

The architecture's goal of about 2,000 evaluations in under 60 s on one core is met in count and
not in time: the run takes 196 s. At 1.08 V the output pfet cascode has 40 mV at the top of the
output range, outside the tables, at every corner, so that supply has no figures.

The planted faults are predicted as listed below, at their worst corner.

| fault | row | predicted figure | bound | result |
|---|---|---|---|---|
| pair_w_half | input_noise | 23.79 nV/rtHz (ss_85) | at most 25 | predicted to survive |
| degeneration_double | gbw | 29.94 MHz (ss_85) | at least 20 | predicted to survive |
| native_bias_moved | dc_gain | none | at least 60 | not predicted: the bias cell is not in the equation layer yet |

Both predicted survivors stay as they are, and the design is not weakened to catch them (design
review R6).

## 7. Not built yet

The following parts of the sizer are open, each with its row in signoff/pending.

- Writing the sizes into design/readout/readout_pair.sch and a readout_ota.sch, and the
  `[[rebuilt]]` check of the schematics (`sizer:xschem`). `tcl/xschem.tcl` already reads
  instance properties from a schematic and writes them through xschem's own `setprop` and
  `saveas` in batch, refusing an instance that the schematic lacks and reading every value back
  (tests/xschem.test, with a round trip through xschem's netlist). The sizer does not call it yet,
  because its degeneration of parallel 5p73 segments needs a readout_pair schematic and layout of
  parallel segments: readout_pair.sch still holds its first sizes (W 20 um, two 2p85 segments in
  series a side), and layout/pair.tcl draws exactly those four segments.
- The integrating capacitor (cap_mim_m3_1), the bias cell's group and the time goal (`sizer:size`).

## 8. Tests

tests/sizer.test holds the picker's choice with unequal candidates in both orders (least current,
then least area, and the order of three), a row 1 % short of its target refused and one 0.1 %
inside kept (noise and GBW), a device under the saturation margin and a booster under the gain of
30, the sum of the shortfalls, the specification refused for each garbled case of
tests/cases/sizer/ and for the kit nokit, a seed with no headroom stopped with its device and
corner named, a small search at tt_27 that keeps the least current and the least mirror, the
sizes file read back, the planted faults against hand figures (the pair's fingers halved, R1 + R2
doubled within 0.1 %), the report's sections, and the command line with a table folder that has
no tables, the nokit specification and a bad option.
