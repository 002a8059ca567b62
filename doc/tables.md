# Device, passive and junction tables

## 1. Description

The tables are the sizer's ground truth. They hold what ngspice 45 gives for the three devices of
the read-out (sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt and
sky130_fd_pr__nfet_03v3_nvt) at every process section that sign-off runs and at the three
supplies of the specification, so that the sizer can find the corner that binds. Each device is
tabulated at one finger width in each of the kit's width bins that the design may use, because
the kit's model of a narrow finger differs from a wide one scaled down (section 3.3). The passive
tables hold the degeneration resistor (res_xhigh_po) and the integrating capacitor
(cap_mim_m3_1) at the sign-off pairings, and the junction tables the drain junction terms that
the HD2 equation needs.

`make tables` writes them into build/tables/. It runs `tclsh tcl/sizer.tcl tables --corner C
--part P` for the 50 runs of the 15 corners in parallel (`make -j`, one ngspice thread a run, one
run a core), prints `tables: corner n of 15 (C), P written in t s` for each, and then runs
`tclsh tcl/sizer.tcl check-tables`, which finds every file, checks that each device table holds
its device's widths, and checks the senses of the skew sections (section 5). tcl/decks.tcl writes
the decks, tcl/tables.tcl runs them and writes the files, and tcl/lookup.tcl reads and
interpolates them.

## 2. Corners and files

A corner is a process section and a supply. Its name is PROCESS_VDD, such as ss_1v08 or tt_1v2.
Each device of a corner is one ngspice run (a part), which writes that device's file. At 1.2 V,
the sign-off supply, a fourth part writes the passive and junction files of its process, so a
set is 50 runs.

| file | content | count |
|---|---|---|
| build/tables/DEVICE/PROCESS_VDD.csv | one device at one corner | 45 |
| build/tables/res_xhigh_po/PROCESS.csv | resistance, sheet, end and noise per kit width | 5 |
| build/tables/cap_mim_m3_1/PROCESS.csv | area, perimeter and corner capacitance | 5 |
| build/tables/junctions/PROCESS.csv | drain junction terms per 1.8 V device, width and length | 5 |

The first line of every file names its generator and the command that wrote it. The process
sections are loaded as signoff loads its corners: the section of sky130.lib.spice with its files
included by absolute path, and, for ss and ff, the passive files swapped for the high and low
ones (parameters_res_high and parameters_cap_high for res_nom and cap_nom, and
res_high__cap_high for res_typical__cap_typical; low for ff). The kit's own ss and ff sections
hold typical passives, since only its hh, ll, hl and lh sections move them. The sf and fs
sections keep typical passives, as sign-off runs them.

Every run starts with a .spiceinit in its run folder, which SPICE_USERINIT_DIR points at, holding
signoff's start-up lines: `set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`,
`set norefvalue` and `set numdgt=10`. W and nf therefore read the same in the tables and in
sign-off, whatever HOME holds.

## 3. Device tables

### 3.1 Grid

The rows of a device table form the full product of the axes below, ordered by finger width, then
length, temperature, VSB, VDS and VGS, so that the rows of one width form a block. The pfet's
values are magnitudes (VSG, VSD, VBS, |ID|, |vth| and |vdsat|), and the native's vth is negative.

| axis | values |
|---|---|
| finger width (nfet_01v8_lvt, pfet_01v8_lvt) | 1.5, 4, 6, 10 um (section 3.3) |
| finger width (nfet_03v3_nvt) | 0.55, 0.84, 2, 10 um (section 3.3) |
| L (nfet_01v8_lvt) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 um |
| L (pfet_01v8_lvt) | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 um |
| L (nfet_03v3_nvt) | 0.5, 0.6, 0.7, 0.8, 0.9 um |
| temperature | -40, 27, 85 C |
| VSB | 0 to 0.6 V in 0.1 V steps |
| VDS | 0.05 to 0.3 V in 50 mV steps, 0.4, 0.5, 0.6, 0.8 and 1.0 V where below VDD, and VDD |
| VGS | 0 to VDD in 20 mV steps (the native from -0.4 V) |

The 20 mV step divides all three supplies and the native's start, so every sweep ends on VDD.
The native's last model bin ends at an lmax of 9.0799999e-7 m, so at 0.908 um ngspice finds no
model, and 0.9 um is the longest native length.

Every instance is one finger (nf 1) of its width. A device of nf fingers of width w and
multiplier m carries id/w times w times nf times m, and the per-width capacitances and flicker
noise scale the same way (`lookup::scaled`). A width that the table does not hold is refused,
never scaled from another width. A group of nf fingers is read at a gate voltage moved by the kit's
threshold term of its total width (section 3.4).

### 3.2 Columns

The columns and their units are named in the header. The width and length columns are in metres
(w[m], l[m]), as ngspice takes them. The dc columns are filled at every point of the grid. The
small-signal columns are filled on a coarser sub-grid (VSB 0, 0.2, 0.4 and 0.6 V, VDS 0.1, 0.2
and 0.5 V and VDD, VGS in 40 mV steps at 1.2 V and in 80 mV steps at 1.08 and 1.32 V) and empty
elsewhere. The coarser VGS step at the two other supplies halves their small-signal runs, which
take most of a run's time, so that a set builds in under 10 minutes on 2 cores (section 12). No
sign-off corner uses those supplies, and the 1.2 V corners keep every point.

The VSB axis reaches 0.6 V because the nfet input pair of booster P has its gate on the fold node
(0.99 V in the hand sizing) and its source 0.37 to 0.50 V above vss at the sign-off corners, and the sub-grid's VDS starts at 0.1 V
because the tails at -40 C and the boosters' diode-side cascodes sit below 0.2 V (doc/equations.md
section 2). Both were added with the equation layer.

| column | unit | kind | meaning |
|---|---|---|---|
| id/w | A/m | dc | drain current per metre of drawn width |
| gm/id | 1/V | dc | transconductance efficiency |
| gm/gds | 1 | dc | intrinsic gain |
| vth | V | dc | BSIM4's threshold output (section 9) |
| vdsat | V | dc | BSIM4's saturation voltage output |
| ft | Hz | small-signal | gm / (2 pi cgg), with the total cgg below |
| cgg/w | F/m | small-signal | total gate capacitance by .ac at 1 MHz with the gate driven |
| cdd/w | F/m | small-signal | total drain capacitance by .ac at 1 MHz with the drain driven |
| cdg/w, csg/w | F/m | small-signal | dQd/dVg and dQs/dVg, with the gate driven |
| cgd/w, csd/w | F/m | small-signal | dQg/dVd and dQs/dVd, with the drain driven |
| cgs/w, cds/w, css/w | F/m | small-signal | dQg/dVs, dQd/dVs and dQs/dVs, with the source driven |
| gamma | 1 | small-signal | thermal drain noise at 1 MHz over 4kT gm |
| flicker_1k/w | A2/Hz/m | small-signal | flicker part of the drain current noise at 1 kHz, per metre |
| flicker_1M/w | A2/Hz/m | small-signal | the same at 1 MHz |

cgg includes the overlap and fringe terms. cdd includes the gate-drain overlap and the gate-edge
sidewall junction, which the model keeps even with AD and PD zero. The nine capacitances
cxy = dQx/dVy over gate, drain and source take the bulk as reference, so that the bulk's row and
column follow from them. cgg, cdd and css are positive. The six transcapacitances are kept with
their signs and are mostly negative. They are not symmetric (cdg differs from cgd), and the
loop equation needs both (doc/equations.md section 3.1, design review E10). A source-driven
cascode, for example, presents css, well under its cgg, because much of its gate charge is tied
to the bulk. The table instances have AD,
AS, PD and PS zero, so the area and perimeter junction terms are left out of cdd. They are taken
from the junction tables (section 8) with each device's own AD and PD.

### 3.3 Widths and the kit's bins

The kit bins each device's model in length and in finger width (ngspice picks the bin by W/nf).
The table writer reads the bins from the model file that the sections include
(continuous/models_fet.spice), where the subcircuit of each device names its BSIM4 model and
every card of that model carries its lmin, lmax, wmin and wmax (`decks::bins`). It refuses a
width list unless each width lies inside one bin at every table length, at least 1 nm from the
bin's edges, no two widths share a bin, and every bin between the narrowest and the widest width
holds one (`decks::check_widths`). The second line of every device table names its widths and
their bins. The bins and the widths are listed below.

| device | width bins of the kit (um) | table widths (um) |
|---|---|---|
| nfet_01v8_lvt | 0.42 to 1, 1 to 3, 3 to 5, 5 to 7, 7 to 1010 | 1.5, 4, 6, 10 |
| pfet_01v8_lvt | 0.42 to 0.55, 0.55 to 1, 1 to 3, 3 to 5, 5 to 7, 7 to 1010 | 1.5, 4, 6, 10 |
| nfet_03v3_nvt | 0.42 to 0.7, 0.7 to 1, 1 to 4, 4 to 101 | 0.55, 0.84, 2, 10 |

The 1.8 V devices start in the bin from 1 to 3 um, since the bias cell and the boosters run at 1
to 3 uA in fingers of a few um, and no group of the design is drawn in fingers under 1 um. The
native keeps its two bins under 1 um, because the cascode bias device carries a few uA at a VGS
near 0, where the native carries about 12 uA/um at L 0.5 um. The widest bin of the native
begins at 4 um.

A narrow finger is not a wide one scaled down. The table below gives the current per um and
gm/id of each width at tt_1v2, 27 C, L 0.5 um, VSB 0.2 V and VDS 0.5 V, at VGS 0.6 V
(nfet_01v8_lvt), VSG 0.52 V (pfet_01v8_lvt) and VGS -0.08 V (nfet_03v3_nvt), from
`tclsh tests/all.tcl tables.test` at 5d359f0, where each row agrees with a fresh
single-instance run of that width within 0.001 %.

| device | width (um) | id/w (A/m) | against the widest width | gm/id (1/V) |
|---|---|---|---|---|
| nfet_01v8_lvt | 1.5 | 1.366 | -25.2 % | 18.55 |
| nfet_01v8_lvt | 4 | 1.578 | -13.7 % | 18.32 |
| nfet_01v8_lvt | 6 | 1.746 | -4.5 % | 18.07 |
| nfet_01v8_lvt | 10 | 1.827 | | 17.95 |
| pfet_01v8_lvt | 1.5 | 0.9364 | +76.7 % | 11.24 |
| pfet_01v8_lvt | 4 | 0.6591 | +24.4 % | 12.61 |
| pfet_01v8_lvt | 6 | 0.5591 | +5.5 % | 13.39 |
| pfet_01v8_lvt | 10 | 0.5299 | | 13.64 |
| nfet_03v3_nvt | 0.55 | 3.146 | -20.4 % | 14.86 |
| nfet_03v3_nvt | 0.84 | 3.361 | -15.0 % | 14.70 |
| nfet_03v3_nvt | 2 | 3.709 | -6.2 % | 14.34 |
| nfet_03v3_nvt | 10 | 3.953 | | 14.17 |

The nfet's narrow fingers carry less current per um and the pfet's more, at the same bias, so a
sizer that scaled the 10 um row would set a narrow nfet's VGS too low and a narrow pfet's VSG
too high, by about 8 to 50 mV at these gm/id (the logarithm of the current ratio over gm/id,
by hand). The junction terms of section 8 are the same in every
width bin of each length at all five sections of this kit.

### 3.4 Fingers

The kit adds to each section's threshold a term in the subcircuit's w, which is the drawn width
of all fingers together. For nfet_01v8_lvt it is sw_vth0 (0.020 x 8/l + 0.980) (0.017 x 7/w +
0.983) (0.0007 x 56/(w l) + 0.9993), with l and w in um and sw_vth0 the section's shift (0 at tt,
0.027 V at fs). The pfet's term has its own coefficients, and the native's adds 0.0058/w V at
every section. The model card of a group of nf fingers is the same as that of one finger, since
ngspice picks the bin by w/nf, and the drain resistance scales with 1/nf, so the term is the only
part of the kit's subcircuit that makes nf fingers differ from nf times one finger.

The lookup therefore moves the gate voltage of a group. One finger of width w at the table's
VGS stands for a group of nf such fingers at VGS - s, where s = d(w) - d(nf w) for an nmos, s =
d(nf w) - d(w) for a pmos in its own sense, and d is the kit's delvto at the process section. The
term is read from the model file that the sections include (continuous/models_fet.spice), the
file of the width bins: `decks::vth_term` takes the delvto expression that the subcircuit passes
to its model, the subcircuit's own parameters and the model card's type, and `decks::delvto`
evaluates it with the section's global parameters (the section's own .param lines and those of
every file that it includes). No coefficient is typed into the tool. A parameter that the section
does not define, one that it defines in two ways, an expression that is no expression, a number
with a SPICE unit suffix and a subcircuit that passes no delvto are refused with the name. The
kit's gauss terms are multiplied by MC_MM_SWITCH, which is 0 at every corner, and are taken at
their nominal.

The table below gives the term and the lookup of a group against a fresh run of that group, at
the bias points of section 3.3 and L 0.5 um (`tclsh tests/all.tcl tables.test` in `.ci/run` on a clean clone of 3f460f8, cases
fingers-*). The column "one finger times nf" is the reading before the term was applied, from the
same run at 5d359f0.

| device | fingers | section | term s (mV) | one finger times nf | lookup with the term | fresh run | error |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 8 x 1.5 um | tt_1v2 | 0.00 | 16.39 uA (0.000 %) | 16.39 uA | 16.39 uA | -0.000 % |
| nfet_01v8_lvt | 8 x 1.5 um | fs_1v2 | +4.16 | 7.58 uA (-8.27 %) | 8.247 uA | 8.260 uA | -0.16 % |
| pfet_01v8_lvt | 8 x 1.5 um | tt_1v2 | 0.00 | 11.24 uA (0.000 %) | 11.24 uA | 11.24 uA | +0.000 % |
| pfet_01v8_lvt | 8 x 1.5 um | fs_1v2 | -12.19 | 40.35 uA (+6.51 %) | 37.19 uA | 37.88 uA | -1.83 % |
| pfet_01v8_lvt | 16 x 1.5 um | sf_1v2 | +12.54 | | 3.049 uA | 3.003 uA | +1.55 % |
| nfet_03v3_nvt | 8 x 0.84 um | tt_1v2 | +6.04 | 22.58 uA (-8.95 %) | 24.58 uA | 24.80 uA | -0.90 % |
| nfet_03v3_nvt | 8 x 0.84 um | fs_1v2 | +21.85 | 5.75 uA (-35.5 %) | 8.691 uA | 8.916 uA | -2.52 % |
| nfet_03v3_nvt | 4 x 0.55 um | ss_1v2 | +17.62 | | 3.671 uA | 3.738 uA | -1.78 % |
| nfet_03v3_nvt | 16 x 0.55 um | ss_1v2 | +22.03 | | 15.82 uA | 16.17 uA | -2.16 % |
| nfet_03v3_nvt | 4 x 0.55 um | fs_1v2 | +28.60 | | 2.525 uA | 2.605 uA | -3.09 % |
| nfet_03v3_nvt | 16 x 0.55 um | fs_1v2 | +35.75 | | 11.50 uA | 11.94 uA | -3.67 % |
| nfet_03v3_nvt | 1 x 0.55 um | fs_1v2 | 0 | | 0.3665 uA | 0.3665 uA | -0.000 % |

The lookup of a group is the inverse of `lookup::vgs_at`, the table's id/w along VGS interpolated
in its logarithm at the moved voltage (`lookup::current`). Every group of the 1.8 V devices now
lies within 2 % of its fresh run. Four native groups with a term of 20 mV or more still read 2.2
to 3.7 % low, and they are listed misses in signoff/pending. BSIM4 takes the term as a shift of
its threshold, and its mobility degradation and other terms read the threshold as well, so a
shift of the threshold is not quite a shift of VGS. A one-off deck, not kept in the project, gave
one 0.55 um native finger at fs_1v2 with its delvto set to that of sixteen fingers the current of
sixteen fingers over 16 within 0.003 %, while the same finger at VGS moved by the 35.75 mV term
read 3.5 % low. The native's cascode bias device carries a few uA, where -3.7 % of current is
about 2.5 mV of VGS at its gm/id of 15. The sizer's own fresh runs (doc/sizer.md section 5) hold
every group that it draws within 2 % of ngspice.

For the hand sizing's fingers of 10 um the term is at most 1.9 mV (its pfet cascode of 10
fingers, L 0.5 um, at fs). A width that the tables do not hold, such as 1 um, is refused by name
(case fingers-width-not-held), and one finger has no term at any section (fingers-one-finger-term,
term-one-finger). The cases term-* read the kit's term against hand figures from its formula
(4.156 mV for eight 1.5 um nfet_01v8_lvt fingers at fs, -12.19 mV for the pfet's, 6.04 mV for eight
0.84 um native fingers at tt) and a small model file's terms, and refuse a missing parameter, a
garbled expression, a unit suffix and a subcircuit without delvto.

## 4. How the device tables are simulated

ngspice's `alter` of L keeps the model bin that was chosen when the deck was parsed (design
review R4), and the same holds for W. Each deck therefore holds one instance for each width and
length of one device, all in one circuit, and sweeps only VGS, VDS, VSB and temperature. The
gate, drain and bulk of all instances are driven by shared ideal sources, the pfet's through
unity VCVS that turn the magnitudes into its own senses. Each instance's gate and drain currents
pass through sources of their own. The passives and junctions are a deck of their own at each
1.2 V corner, since the kit's resistor body is a behavioural element that ngspice would
evaluate at every point of the device sweeps.

The dc columns come from `.dc` sweeps of VGS from the device's own start, one for each
temperature, VSB and VDS. At each point of the small-signal sub-grid one `.noise` run gives each
instance's own noise (ngspice reports the contribution of every device when the summary count is
given), and two `.ac` runs give the currents into the gate, the drain and the source of each
instance through sources of their own. The first drives the gate at 1 MHz, and its imaginary
parts give cgg, cdg and csg. The second drives the drain with 1 V and the source with j V
together, at 1 MHz and at 2 MHz (`ac lin 3`, since ngspice 45 gives one point for `ac lin 2`, and
the reader takes the two ends). Into terminal x the current is (Gxd - w Cxs) + j (w Cxd + Gxs),
so the change of its imaginary part between the two frequencies gives Cxd and the change of its
real part gives Cxs. One run with both terminals driven costs less than two runs of one terminal
each. The results are written as binary raw files and converted
by tcl/tables.tcl.

ngspice sets up and re-reads the temperature of every instance at each analysis, so the cost of a
small-signal point grows with the number of instances in the circuit. The widths multiply the
instances by four, which is why a corner is split into one run a device, each sweeping only its
own VGS range.

ngspice gives NaN for the channel noise of some points and then leaves it out of the total. At
tt_1v2 this happens to the native at L 0.5 um, VDS 0.2 V and VGS from about 0.84 V upwards. Such
a gamma cell is left empty, so that it is never read low.

## 5. The sf and fs sections

A table holds what its library section gives. In this kit the section named sf makes the nfet
faster and the pfet slower than tt, and fs the reverse, which is the opposite of the usual
reading of the names (design review R3). `check-tables` computes VGS at 2 uA/um, L 0.5 um, 27 C,
VSB 0 and VDS half the supply at every supply, and fails unless the nfet needs less VGS at sf
than at tt and more at fs, and the pfet the reverse. A set whose sf and fs files are exchanged
fails this check (tests/tables.test case skews-swapped).

The table below gives VGS (the pfet's VSG) at L 0.5 um, 27 C, VSB 0 and VDS 0.6 V, read by
`lookup::vgs_at` from `make tables` at 08baea5. The design review's figures for the pfet (0.586,
0.673, 0.500, 0.720 and 0.451 V) and the nfet (0.577 V at tt, 0.542 V at sf) were taken at a bias
that it does not state, and lie within 10 mV of these.

| device | id/w | tt_1v2 | ss_1v2 | ff_1v2 | sf_1v2 | fs_1v2 |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 2 uA/um | 0.571 | 0.596 | 0.546 | 0.536 | 0.606 |
| pfet_01v8_lvt | 2 uA/um | 0.591 | 0.680 | 0.503 | 0.730 | 0.452 |
| nfet_01v8_lvt | 10 uA/um | 0.692 | | | 0.657 | 0.726 |
| pfet_01v8_lvt | 10 uA/um | 0.835 | | | 0.961 | 0.716 |
| nfet_03v3_nvt | 10 uA/um | -0.030 | | | -0.095 | 0.034 |

The pfet's VSG spans 0.45 to 0.73 V at 2 uA/um over the five sections, and its sf section, not
ss, is the slow corner that binds the top of the stack.

## 6. res_xhigh_po

Each kit width (0.35, 0.69, 1.41, 2.85 and 5.73 um) is simulated at lengths of 5, 10 and 20 um
with 0.1 V across it and its substrate at 0 V. The sheet resistance (per square of drawn width)
and the end resistance (both ends together) are the slope and the intercept through the 10 and
20 um points. The end resistance is negative for the narrow widths, because the body's effective
length is 0.0592 um shorter than drawn and that term outweighs the heads there.

The table below gives the figures at 27 C from `make tables` at 08baea5. R20 is the resistance of a 20 um length.

| width (um) | R20 tt (kOhm) | R20 ss, res high (kOhm) | R20 ff, res low (kOhm) | sheet tt (Ohm/sq) | end tt (Ohm) | en tt (nV/rtHz) | sqrt(4kTR) tt (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| 0.35 | 147.31 | 169.40 | 125.22 | 2582 | -214 | 1.93 | 49.4 |
| 0.69 | 63.09 | 72.55 | 53.63 | 2177 | -3 | 1.75 | 32.3 |
| 1.41 | 29.59 | 34.03 | 25.16 | 2083 | 48 | 1.50 | 22.1 |
| 2.85 | 14.36 | 16.52 | 12.21 | 2040 | 47 | 1.22 | 15.4 |
| 5.73 | 7.08 | 8.14 | 6.02 | 2020 | 32 | 0.94 | 10.8 |

ngspice ignores the body's tc1 and tc2. The body is a behavioural resistor whose value holds the
voltage terms of the card, and ngspice does not apply the coefficients of its model card to it.
Only the heads follow their own coefficients. The simulated resistance of the 1.41 um width at
20 um and tt is 29587 Ohm at -40 C, 29591 Ohm at 27 C and 29581 Ohm at 85 C, so it is flat within
0.03 %, where the card's tc1 of -2.47e-3/K and tc2 of 2.7e-6/K^2 would move it by about -26 %
from -40 to 85 C. A bias current set by this resistor is therefore flat in ngspice only when it is flat
against the simulated resistance, which differs from the card's.

The .noise figure of each width is given beside sqrt(4kTR) of the same resistance (columns
en_20um and en_4kTR_20um). ngspice gives the behavioural body no thermal noise (design review
V2), so only the heads are noisy. At tt and 27 C the 1.41 um width at 20 um reads 1.50 nV/rtHz
against 22.1 nV/rtHz, which is 6.8 % of the voltage density and 0.46 % of the power. A noise bench
must add the body's 4kTR itself.

## 7. cap_mim_m3_1

Three sizes (10 x 10, 20 x 20 and 10 x 40 um) are simulated by `.ac` at 1 MHz. The capacitance is
solved as C = area x W x L + perimeter x 2 (W + L) + corner. The card's capacitance is
ca (W + dw)(L + dw), so the area term equals ca, the perimeter term ca dw / 2, and the corner
term ca dw^2. The capacitance does not move with temperature.

The table below gives the terms at 27 C from `make tables` at 08baea5. The sf and fs sections give the tt figures.

| process | pairing | area (fF/um2) | perimeter (fF/um) | 10 x 10 um (fF) |
|---|---|---|---|---|
| tt | typical | 2.000 | 0.1500 | 206.0 |
| ss | cap high | 2.230 | 0.2732 | 234.1 |
| ff | cap low | 1.780 | 0.0490 | 180.0 |

## 8. Drain junctions

The drain junction terms of both 1.8 V devices are read by `showmod` from each table length's own
model bin, at each process section: cjd, mjd and pbd (area), cjswd, mjswd and pbswd (sidewall),
cjswgd, mjswgd and pbswgd (gate-edge sidewall), and their temperature coefficients tcj, tcjsw,
tcjswg, tpb, tpbsw and tpbswg, in BSIM4's names and SI units. The values are the model card's, at
its nominal temperature.

The table below gives the terms of the L 0.5 um bin at each section from `make tables` at 08baea5 (cjd in fF/um2, cjswd and cjswgd in fF/um).

| process | device | cjd | mjd | pbd (V) | cjswd | cjswgd | mjswgd | pbswgd (V) |
|---|---|---|---|---|---|---|---|---|
| tt | nfet_01v8_lvt | 1.210 | 0.422 | 0.748 | 0.0323 | 0.1795 | 0.800 | 0.796 |
| tt | pfet_01v8_lvt | 0.771 | 0.336 | 0.659 | 0.0919 | 0.2401 | 0.927 | 1.434 |
| ss | nfet_01v8_lvt | 1.389 | 0.422 | 0.748 | 0.0371 | 0.2061 | 0.800 | 0.796 |
| ss | pfet_01v8_lvt | 0.819 | 0.336 | 0.659 | 0.0977 | 0.2551 | 0.927 | 1.434 |
| ff | nfet_01v8_lvt | 1.013 | 0.422 | 0.748 | 0.0270 | 0.1503 | 0.800 | 0.796 |
| ff | pfet_01v8_lvt | 0.717 | 0.336 | 0.659 | 0.0855 | 0.2232 | 0.927 | 1.434 |
| sf | nfet_01v8_lvt | 0.932 | 0.422 | 0.748 | 0.0249 | 0.1383 | 0.800 | 0.796 |
| sf | pfet_01v8_lvt | 0.841 | 0.336 | 0.659 | 0.1003 | 0.2619 | 0.927 | 1.434 |
| fs | nfet_01v8_lvt | 1.470 | 0.422 | 0.748 | 0.0392 | 0.2181 | 0.800 | 0.796 |
| fs | pfet_01v8_lvt | 0.695 | 0.336 | 0.659 | 0.0829 | 0.2164 | 0.927 | 1.434 |

## 9. Model behaviour to know

The vth and vdsat columns are BSIM4's outputs, which it gives in each device's own senses, so the
pfet's read as magnitudes and the native's threshold is negative. At tt_1v2, 27 C, L 0.5 um,
VSB 0 and VDS 0.5 V the native's vth is -0.183 V, and the device carries 12 uA/um at VGS 0. The
threshold extrapolated from the native's own linear-region curve (VDS 50 mV, at its greatest gm)
is -0.113 V, so BSIM4's output and the extrapolation differ by 70 mV for this device, against
about 5 mV for the nfet_01v8_lvt. The native's VGS is best taken from id/w (`lookup::vgs_at`).

In weak inversion the model's channel noise is lower than the shot-noise limit. At tt_1v2, 27 C,
L 0.5 um, VSB 0, VDS 0.5 V and VGS 0 the nfet_01v8_lvt's gamma is 0.23, where 2qI over 4kT gm
gives n/2, about 0.7 at its gm/id of 28.6. The table records what the model gives, and a noise
budget of weakly inverted current sources must not take the table's gamma as a bound.

## 10. Reading the tables

tcl/lookup.tcl opens a file by its header and its width blocks. `lookup::open` reads the first
three lines and finds where each width's rows begin by bisection on the byte offset, since the
rows rise in width. It refuses, with the file and line named, a missing or misplaced column, a
second line that names another device or corner than the file's name or lists no widths, a width
list that does not rise, a listed width without rows and rows of a width that is not listed.
The rows of a width are read and checked when a lookup first asks for them, and `lookup::check`
reads every width. A block is refused, with the file and line named, for a non-number (NaN, Inf
and numbers past the range of a double included), a short row, a row of another width, a short
or disordered grid, a small-signal cell filled off the sub-grid and an empty cell of ft or of one of
the nine capacitances on it. Every block of a file must hold the same grid. A checked block is kept as its text,
and its rows of one length and temperature are split when first used, so that a table takes
little more memory than its text. The reader refuses an unknown device or corner.

`lookup::value`, `lookup::scaled` and `lookup::vgs_at` take the length and the finger width in um,
as the kit's subcircuits do. A width that the table does not hold is refused with the table, the
width asked and the widths held named. A length or width under 0.01 um is refused as a figure in
metres. Each interpolates in VSB, VDS and VGS at a width, length and temperature of the grid, and
refuses any point outside an axis. Nothing is extrapolated. The small-signal columns are
interpolated on their sub-grid only.

A group of nf fingers is read at its own gate voltage. `lookup::shift` gives the kit's threshold
term of the group against one finger (section 3.4), zero for one finger. `lookup::scaled` and
`lookup::current` add it to the group's VGS before they read the table, and `lookup::vgs_at`,
given nf, takes it off the VGS that it finds. `lookup::current` is the group's drain current, the
inverse of `lookup::vgs_at`, and the equation layer reads every device point this way
(doc/equations.md section 2).

## 11. Checks

tests/tables.test proves the tables with decks of its own. Each check writes a fresh deck with a
single instance of one device at one length and width, loads the kit as the table decks do, and
compares one table row with it at tt_1v2 and 27 C. The bias points are L 0.5 um, VSB 0.2 V and
VDS 0.5 V, at VGS 0.6 V (nfet_01v8_lvt), 0.52 V (pfet_01v8_lvt) and -0.08 V (nfet_03v3_nvt).
The checks below take the 10 um width. The table gives the figures of `tclsh tests/all.tcl
tables.test` at 6e5058f, whose tables hold the same rows as those of `make tables` at 08baea5.
The same run at 5d359f0, on the tables of `make tables` at 17d157b, gives every figure of the
table again.

| check | table | fresh run or hand figure | error | bound |
|---|---|---|---|---|
| gm/id, nfet_01v8_lvt | 17.9486 | 17.9486 | +0.0001 % | 2 % |
| gm/gds, nfet_01v8_lvt | 66.8739 | 66.8739 | -0.0001 % | 2 % |
| gm/id, pfet_01v8_lvt | 13.6402 | 13.6402 | +0.0002 % | 2 % |
| gm/gds, pfet_01v8_lvt | 19.7961 | 19.7961 | -0.0000 % | 2 % |
| gm/id, nfet_03v3_nvt | 14.1667 | 14.1667 | -0.0001 % | 2 % |
| gm/gds, nfet_03v3_nvt | 7.96485 | 7.96485 | +0.0000 % | 2 % |
| gm/id and gm/gds against an L 0.35 um instance | 17.95, 66.87 | 19.22, 57.82 | -6.6 %, +15.7 % | must exceed 2 % |
| id/w, nfet_01v8_lvt (A/m) | 1.82719 | 1.82719 | -0.0001 % | 1 % |
| cgg/w, nfet_01v8_lvt, by .ac (F/m) | 2.83215e-9 | 2.83215e-9 | +0.0000 % | 5 % |
| cgg/w, nfet_03v3_nvt, by .ac (F/m) | 1.21095e-9 | 1.21095e-9 | +0.0002 % | 5 % |
| cdd/w, nfet_01v8_lvt, by .ac (F/m) | 3.72085e-10 | 3.72085e-10 | +0.0001 % | 10 % |
| ft against the .ac crossing of the current gain (Hz) | 1.843e9 | 1.966e9 | -6.3 % | 15 % |
| gamma against .noise at 100 MHz | 1.63685 | 1.63701 | -0.01 % | 5 % |
| flicker_1k/w against .noise at 1 kHz (A2/Hz/m) | 8.67429e-17 | 8.67429e-17 | +0.0000 % | 5 % |
| vth, nfet_01v8_lvt, against the linear extrapolation (V) | 0.5514 | 0.5568 | -5.4 mV | 60 mV |
| vth, nfet_03v3_nvt, against the linear extrapolation (V) | -0.1831 | -0.1144 | -68.7 mV | 100 mV |
| vdsat against 2 / (gm/id) at VGS - vth of 0.31 V (V) | 0.2479 | 0.3535 | -29.9 % | 35 % |
| `lookup::value` at VSB 0.15 V, VDS 0.45 V, VGS 0.61 V, nfet id/w (A/m) | 2.49829 | 2.45536 | +1.75 % | 2 % |
| the same, nfet gm/id | 16.6325 | 16.638 | -0.03 % | 2 % |
| the same, nfet cgg/w (F/m) | 2.89437e-9 | 2.88395e-9 | +0.36 % | 2 % |
| the same, pfet id/w (A/m) | 1.67916 | 1.6687 | +0.63 % | 2 % |
| res_xhigh_po_1p41, L 20 um, ss against the kit's hh section (Ohm) | 34025.8 | 34025.8 | 0 | 0.1 % |
| the same, ff against ll (Ohm) | 25155.4 | 25155.4 | 0 | 0.1 % |
| the same, tt against tt (Ohm) | 29590.6 | 29590.6 | 0 | 0.1 % |
| en_4kTR against .noise of an ideal resistor (V/rtHz) | 2.21471e-8 | 2.21471e-8 | 0 | 1 % |
| capbd of a 10 um2 drain at 0.6 V from the junction terms (F) | 1.05823e-14 | 1.05626e-14 | +0.19 % | 1 % |

The largest error of the bin check (one row of each device against a single-instance deck) is
0.0002 %, for the pfet's gm/id. Each width of each device is checked the same way (cases
width-DEVICE-W): id/w and gm/id of its row against a fresh run of that width within 2 %, and
cgg/w within 5 %, where the largest error at 5d359f0 is 0.0004 %. The cases width-per-um-DEVICE
hold the ratio of the narrowest width's current per um to the widest's against the runs' ratio,
and require that ratio to lie more than 5 % from 1, so that a table scaled from one width fails
(section 3.3 gives the figures). The case one-width-rows holds 36 rows of the 10 um width, every
device at tt_1v2 and fs_1v2, against the rows that the one-width tables of `make tables` at
d282107 held (tests/cases/tables/one_width.csv, copied by copy_one_width.sh beside it), and
finds every cell of the earlier columns equal except cdd/w, which the drain-and-source run now
gives within 1 % of the drain-only run of those tables. The cases matrix-DEVICE hold the nine
capacitances of the 10 um row of each device against a fresh deck that drives the gate, the
drain and the source one at a time, each in the device's own sense, and require each entry
within 2 % of the fresh figure or 0.2 % of cgg. All three pass in `tclsh tests/all.tcl` at
1398fc9. The cases bins-* read the kit's width bins and those of two small model
files, and the cases widths-* give `decks::check_widths` a width on a bin edge and 0.9 nm inside
it, one under the kit's least, two in one bin, a bin left out, a falling list, a garbled width
and an empty list. `lookup::value` interpolates linearly, so the current, which
grows faster than linearly with VGS and falls with VSB, reads 1.75 % high for the nfet at a point
between the grid values of all three axes. The ft column is the quasi-static gm / (2 pi cgg), which lies 6 %
below the frequency where the current gain of the .ac run falls to 1. The vth of both the nfet and
the pfet rises with VSB, and vdsat rises with VGS. The sheet resistance at ss equals the card's
rs w / weff (2395.1 Ohm/sq) and the MIM terms at ss equal the card's ca and ca dw / 2 by hand.
A set with an sf and an fs file exchanged is refused, by the reader where the files keep their
titles and by the sense check where the titles are changed to match (cases skews-swapped,
skews-swapped-retitled and skews-swapped-retitled-pfet).

tests/lookup.test checks the reader on small generated tables (tests/cases/lookup/, written by
make_cases.tcl beside them) whose values are linear in VSB, VDS and VGS, so that interpolation
can be compared with a hand figure. The sound tables hold two widths, 1.5 and 10 um, whose
current per um differs by a factor of 0.75. The cases cover a point just outside each axis,
every refusal named in section 10 (a width not held, a width 1 nm off one that is, a length or
width in metres, a width list missing, falling or garbled, a listed width without rows, rows of
a width not listed and a row of another width inside a block), `lookup::scaled` at both widths,
`lookup::vgs_at` on an exponential current, the picks of the worst corner (`lookup::worst`
and `lookup::vgs_worst`) with unequal values in both orders, and the groups of fingers (cases
shift-*, scaled-shifted and current-*: the term at tt and ss against `decks::vth_shift`, the
current of an exponential table off the grid, `lookup::vgs_at` of a group at ss giving back its
VGS within 1 nV, and a moved VGS outside the grid refused).

## 12. Build time and load

`make bench-tables` builds a fresh set into build/bench/tables twice with `make -jJ table-files`,
held to two cores of its affinity with J = 2, and on all its cores with J equal to their count.
After each build it runs one load-only deck for each of the 50 table runs, which loads the
corner's models as the table decks do and solves one operating point, J at a time on the same
cores. It prints both wall times and their ratio. It then opens the 15 device tables of the
1.2 V corners in one tclsh, and reads and checks every row of them in a second one, and prints
the wall time and the peak resident memory of each. The table below gives its run at e8cdae4
on a machine of 8 cores, beside the earlier runs of one width a device (15 runs a set, one a
corner), which were held to two cores with `taskset -c 0,1 make bench-tables JOBS=2`.

| tables | cores and jobs | 60 files | floor of model loads | ratio |
|---|---|---|---|---|
| ea3dadf, one width, VSB to 0.4 V | 8 cores, 8 jobs | 27.0 s | 0.6 s (15 loads) | 47 |
| ea3dadf, one width, VSB to 0.4 V | 2 cores, 2 jobs | 94.2 s | 1.3 s (15 loads) | 73 |
| 5900d73, one width | 8 cores, 8 jobs | 48.5 s | 0.6 s (15 loads) | 81 |
| 5900d73, one width | 2 cores, 2 jobs | 168.7 s | 1.8 s (15 loads) | 94 |
| e8cdae4, four widths | 8 cores, 8 jobs | 143.3 s | 2.1 s (50 loads) | 69 |
| e8cdae4, four widths | 2 cores, 2 jobs | 497.5 s | 7.2 s (50 loads) | 69 |
| 1398fc9, four widths, nine capacitances | 8 cores, 8 jobs | 123.3 s | 1.1 s (50 loads) | 110 |
| 1398fc9, four widths, nine capacitances | 2 cores, 2 jobs | 302.6 s | 4.0 s (50 loads) | 76 |

The last two rows were run on another machine of the same kind (8 cores) than the rows above
them, while other test runs shared its cores outside the bench's two, so they show that the set
still builds well inside 10 minutes on 2 cores but do not measure the cost of the drain-and-source
.ac run against the earlier rows. The set builds in under 10 minutes on 2 cores. An earlier run of the same table code (at
17d157b) built it in 459.6 s on 2 cores and 140.5 s on 8, so a build moves by about 8 % from run
to run. The widths multiply the instances of a run by four (from 24 to 96 a corner), and ngspice
sets up every instance again at each analysis, so the small-signal points, which are about two
thirds of a run's ngspice time, grew more than four times over. Two steps keep the set inside
the budget: one run a device, so that each sweeps only its own VGS range and make spreads 50 runs
over the cores, and the small-signal points of the 1.08 and 1.32 V corners every 80 mV of VGS
(section 3.2), which halves those runs' small-signal part. The 1.2 V corners keep every width
and every point. The goal of twice the floor is not met, since the floor is small and the time
is that of the simulations. Of a 1.2 V run of the nfet_01v8_lvt (44 instances), the dc
sweeps took 7.1 s, the noise points 6.7 s and the .ac points 6.9 s of ngspice analysis time, and
tcl/tables.tcl about 7 s to convert the results (a run on one core at 17d157b's table code).

The opening and the full reading of the 1.2 V tables are given below, from the same run.

| load of the 15 tables of the 1.2 V corners in one tclsh | wall time | peak resident memory |
|---|---|---|
| opened (`lookup::open`), one width's rows read when first used | 0.02 s | 7 MB |
| every row read and checked (`lookup::check` on each) | 20.8 s | 943 MB |
| one width a table, read whole at open (5900d73, before the widths) | 5.5 s | 456 MB |
| every row read and checked, with the nine capacitances (1398fc9, the machine of the last rows above) | 63.6 s | 1035 MB |

With the nine capacitances the full read takes about three times as long as at e8cdae4. Every
cell of the sub-grid's capacitance columns must be filled, so the reader checks ten columns of
each small-signal row where it checked three. The reader has not been profiled since. The sizer
and the equation layer open the tables and read only the widths that they use.

A lookup reads a width's rows once, so a sizer that uses every width of every table pays the
second line, and one that stays with the hand sizing's 10 um width reads one block a table. The
tables then hold about their text, 663 MB for the 15 files, and the peak of the full reading
moves from run to run with Tcl's allocator: 774 MB in the first bench run of 17d157b's reader, and
947 and 815 MB in two more runs of `lookup::check` on each of these tables, with the readers of
17d157b and e8cdae4.
