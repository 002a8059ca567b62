# Read-out amplifier: design notes

## 1. Description

The read-out of the compute-in-memory column is a folded-cascode OTA with an nfet input pair on
sky130A at 1.2 V. Each pair device has its own tail current sink (split tails), and the degeneration
R1 + R2 lies between the two sources. At balance no DC current flows in R1 + R2, so their drop stays
out of the stack. The pair's drains fold into pfet current sources at the top. The folded current
runs through pfet cascodes to the output node, and a cascoded nfet mirror at the bottom returns the
other side to the same node. In unity feedback out = inn = inp = Vref = 0.78 V.

The first cell built and signed off is `readout_pair`, the input pair with its dummies, its
degeneration resistors and its guard ring. The amplifier's core, `readout_ota` with its two
booster cells `readout_boost_p` and `readout_boost_n`, is drawn as a schematic and sized by the
sizer (section 7.6), and its layout is not drawn yet. The bias cell `readout_bias` is drawn and sized
(section 8). The integrator is not drawn yet, and its rules are given in section 6.

## 2. readout_pair

### 2.1 Ports

The cell has the following ports, in the order of its schematic and its layout labels.

| port | direction | function |
|---|---|---|
| inp | input | gate of XM1 |
| inn | input | gate of XM2 |
| d1 | inout | drain of XM1, to the folding node |
| d2 | inout | drain of XM2, to the folding node |
| s1 | inout | source of XM1, tail node of its sink |
| s2 | inout | source of XM2, tail node of its sink |
| vss | inout | body of the pair, dummies and guard ring |

### 2.2 Devices

The schematic `design/readout/readout_pair.sch` holds the devices below, with the sizes listed in
the sizer's report (Sizing of the read-out amplifier, section 2).

| device | kit name | W (um) | L (um) | nf | connection |
|---|---|---|---|---|---|
| XM1, XM2 | sky130_fd_pr__nfet_01v8_lvt | 60 | 1 | 6 | pair, body on vss |
| XMD1, XMD2 | sky130_fd_pr__nfet_01v8_lvt | 10 | 1 | 1 | dummies, every terminal on vss |
| XR1a to XR1d | sky130_fd_pr__res_xhigh_po_5p73 | 5.73 | 5 | | R1, four segments in parallel from s1 to sm, body on vss |
| XR2a to XR2d | sky130_fd_pr__res_xhigh_po_5p73 | 5.73 | 5 | | R2, four segments in parallel from sm to s2, body on vss |

The pair current and the degeneration are given in the same section of the sizer's report.

### 2.3 Layout

The layout is drawn by `layout/pair.tcl` on the kit's device generators from the sizes in the
netlist that xschem writes. The transistor row is placed as D A B B A D, where A and B are the two
units of XM1 and XM2 and D the dummies, so the two devices share their centroid. The eight resistor
segments stand upright in one stack right of the row, in the order XR1a XR2a XR2b XR1b XR1c XR2c
XR2d XR1d (A B B A twice), so R1 and R2 also share their centroid. A closed ring of p+ substrate
tap around the row and the resistors is tied to vss.

The sign-off figures of the cell, with 6 fingers a device and four parallel segments a side, are
given below. They come from `signoff run signoff/readout.toml` (signoff 1.6c) in `.ci/run` on a
clean clone of fdfb7c9; the bounding box was read by Magic from the layout of that run.

| check | result |
|---|---|
| area | 936.105 um2 (Magic bounding box 73.170 x 12.500 um, with the psdm implant 0.125 um past the ring) |
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 12 devices and 7 ports match (netgen) |
| pex | 72.52 fF of wiring capacitance |
| guard_ring_deleted | caught by `make check-ring`, "guard ring: FAIL" |

## 3. Headroom

### 3.1 Sum

Every device is held at VDS - VDSAT >= 50 mV. With out = inn = inp = Vref the branches must meet the
following conditions:

- Tail. The tail node sits at Vs = Vref - VGS(pair), with the body effect of VSB = Vs in VGS. The
  tail slack is Vs - VDSAT(tail) - 50 mV.
- Pair. The fold node sits at most at VDD - VDSAT(fold) - 50 mV, so the pair slack is
  VDD - VDSAT(fold) - 50 mV - Vs - VDSAT(pair) - 50 mV. The fold node's real place is set later by
  the pfet cascode's gate bias.
- Output top. VDD - Vref >= [VDSAT(fold) + 50 mV] + [VDSAT(pfet cascode) + 50 mV].
- Output bottom. Vref >= [VDSAT(mirror) + 50 mV] + [VDSAT(nfet cascode) + 50 mV].
- Output bottom at the low end of the range. The same with out = Vref - 0.3 V, using the VDSAT
  values read at out = Vref.

The devices of the branch other than the pair are not drawn yet. The sum uses the planned sizes
below, which stand until the sizer sets them.

| device | kit name | W (um) | L (um) | current (uA) |
|---|---|---|---|---|
| tail sink (one for each side) | nfet_01v8_lvt | 16 | 1.0 | 20 |
| folding source (one for each side) | pfet_01v8_lvt | 80 | 1.0 | 40 |
| pfet cascode | pfet_01v8_lvt | 40 | 0.5 | 20 |
| nfet cascode | nfet_01v8_lvt | 8 | 0.5 | 20 |
| nfet mirror | nfet_01v8_lvt | 8 | 1.0 | 20 |

### 3.2 Figures

The figures come from `make vgs` (`tcl/vgs.tcl --vref 0.78 --swing 0.3`, one ngspice 45 run for
each corner, ngbehavior=hsa). The run was made at 802407c and gave the same figures at 949518a,
a00dfe1 and 6018869. The pair VGS is that of XM1 with its gate at 0.78 V and an ideal 20 uA sink
on its source, so the body effect is in it. The VGS at VSB = 0 is that of the same device with its
source on vss. VDSAT is the BSIM4 output parameter of each device, diode-connected at its current.

The pair's bias at each sign-off corner is listed below.

| corner | VGS (V) | VGS at VSB 0 (V) | body effect (mV) | tail node Vs (V) | VDSAT pair (V) |
|---|---|---|---|---|---|
| tt_27 | 0.567 | 0.535 | 32 | 0.213 | 0.072 |
| tt_m40 | 0.602 | 0.576 | 27 | 0.178 | 0.055 |
| tt_85 | 0.539 | 0.503 | 36 | 0.241 | 0.085 |
| ss_m40 | 0.623 | 0.599 | 23 | 0.157 | 0.056 |
| ss_85 | 0.560 | 0.527 | 33 | 0.220 | 0.086 |
| ff_m40 | 0.581 | 0.552 | 30 | 0.199 | 0.055 |
| ff_85 | 0.518 | 0.478 | 39 | 0.262 | 0.085 |
| sf_m40 | 0.573 | 0.542 | 31 | 0.207 | 0.056 |
| sf_85 | 0.509 | 0.469 | 41 | 0.271 | 0.086 |
| fs_m40 | 0.631 | 0.609 | 22 | 0.149 | 0.055 |
| fs_85 | 0.568 | 0.537 | 32 | 0.212 | 0.085 |

The VDSAT of each planned device and the slack of each part of the sum are listed below. A slack is
counted beyond the 50 mV margin.

| corner | tail (V) | fold (V) | pfet cascode (V) | nfet cascode (V) | mirror (V) | tail slack (mV) | pair slack (mV) | out top slack (mV) | out bottom slack (mV) | out bottom slack at Vref - 0.3 V (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.096 | 0.137 | 0.102 | 0.097 | 0.125 | 68 | 678 | 81 | 458 | 158 |
| tt_m40 | 0.075 | 0.113 | 0.077 | 0.076 | 0.098 | 53 | 754 | 131 | 506 | 206 |
| tt_85 | 0.113 | 0.157 | 0.124 | 0.115 | 0.147 | 78 | 616 | 39 | 418 | 118 |
| ss_m40 | 0.075 | 0.106 | 0.071 | 0.076 | 0.098 | 32 | 781 | 143 | 505 | 205 |
| ss_85 | 0.113 | 0.150 | 0.116 | 0.116 | 0.148 | 57 | 644 | 54 | 416 | 116 |
| ff_m40 | 0.075 | 0.120 | 0.083 | 0.076 | 0.098 | 74 | 726 | 116 | 506 | 206 |
| ff_85 | 0.112 | 0.165 | 0.133 | 0.115 | 0.146 | 100 | 587 | 22 | 419 | 119 |
| sf_m40 | 0.075 | 0.101 | 0.066 | 0.077 | 0.099 | 82 | 736 | 152 | 505 | 205 |
| sf_85 | 0.113 | 0.144 | 0.110 | 0.116 | 0.147 | 108 | 599 | 66 | 417 | 117 |
| fs_m40 | 0.075 | 0.128 | 0.090 | 0.075 | 0.098 | 24 | 769 | 102 | 507 | 207 |
| fs_85 | 0.113 | 0.174 | 0.142 | 0.115 | 0.147 | 49 | 630 | 5 | 418 | 118 |

The sum fits at all 11 corners with Vref = 0.78 V, but thinly. The least slack is 5 mV, at the
output top at fs_85, and the next is 24 mV, at the tail at fs_m40. The sizer must keep both margins.

## 4. Pair polarity, Vref and body tie

The input pair is an nfet pair. A pfet_01v8_lvt pair would put Vref at or below VDD - VSG -
VDSAT(tail) - 50 mV. With the pfet VSG of 0.73 to 0.84 V at sf, -40 C given by the design review
of the plan (finding R1), Vref would be about 0.3 V or less, and the output's bottom stack (nfet
cascode and mirror, each with 50 mV of margin) would have no room at out = Vref. That VSG is the
review's figure, and the pfet pair has not been simulated in this project.

Vref is 0.78 V. The tail's slack grows with Vref and the output top's shrinks by the same amount,
and the two meet at the fs corners (24 mV at fs_m40 for the tail, 5 mV at fs_85 for the top). Vref
is not moved lower, because the tail's slack must also hold the pair's VGS mismatch and the body
effect of a tail node that moves with the input.

The pair's body is tied to vss (the p substrate). A body tied to the source would need an isolated
p-well in a deep n-well for each device, because the split tails give the two devices two source
nodes. The body effect costs 22 to 41 mV of VGS (section 3.2) and is carried in the sum.

## 5. Output range and charge polarity

The integrator takes its charge into inn, so out falls from Vref (out = Vref - Q/C). The output has
room downward and none upward. At out = Vref the bottom slack is at least 416 mV and the top slack
only 5 mV (both from section 3.2). The full-scale swing is planned at 0.3 V, from 0.78 V down to
0.48 V, and the output bottom keeps 116 mV of slack at 0.48 V (ss_85). The sizer picks the
integrator's capacitor for this swing.

## 6. Rules for parts not built yet

The bias cell's self-biased PTAT and VGS/R loops also have a state at near-zero current. The bias
cell has a start-up circuit that lets go once the loops run, and a gating transient bench
(section 8.5); the same bench on the whole cell readout is still to come.
The bench ramps vdd from 0 V, once slowly and once fast, with every node discharged and no nodeset
or .ic, at all 11 corners. It passes only when the bias current and out reach their design values.
An operating-point bench alone cannot show this, because a solved operating point may land on the
wanted state, and supply_current has only a maximum, which the dead state also meets.

The gain of 60 dB and every device's VDS - VDSAT >= 50 mV must hold at both ends of the output range
(out = Vref and out = Vref - full scale) at all 11 corners. A dc_gain row measured at out = Vref
alone does not show a cascode that leaves saturation partway through the swing. The integrator's
full-scale error will get a gating limit in its integ bench.

## 7. Hand sizing on paper

### 7.1 Topology

The amplifier keeps the nfet pair with split tails and R1 + R2 between the sources (sections 3
and 4). Both output cascodes are gain-boosted, because a plain folded cascode reaches only 45 to
50 dB at 1.2 V (design review R2, and the unboosted check of doc/equations.md section 10). The
choices below follow from the equation layer (doc/equations.md) and are listed with their
reasons.

- Light degeneration. R1 + R2 is three 5p73 segments of 5 um in parallel on each side (1.2 kOhm at
  tt), against 2/gm of the pair of about 4.2 kOhm. Gm is then 0.31 to 0.49 mS and set mostly by the
  pair, so the folding sources and the mirror refer their noise through a large Gm. Noise is the
  binding row (design review V1).
- Booster P has an nfet input on the fold node and drives the output pfet cascode's gate. Booster N
  has a pfet input, body tied to its source, on the mirror drain and drives the output nfet
  cascode's gate. Each booster takes the diode side's node as its reference, so the two fold nodes
  and the two mirror drains are held equal and the main stage has no systematic offset (design
  review V3).
- The boosters are folded cascodes without degeneration and with a simple mirror at their output,
  so that booster P's output reaches down to the pfet cascode's gate (0.54 V at tt_27) and booster
  N's up to the nfet cascode's gate (0.76 V at tt_27), both from `equations::stage_points` at
  402db43. Booster P's gain is 38.1 to 40.1 dB and
  booster N's 29.0 to 30.5 dB, since its nfet folding sink and pfet mirror are short.
- Each booster's local loop (booster, cascode, held node) keeps 60 deg of phase margin, and the
  main loop crosses 1 once with 10 dB of gain margin over the whole band (doc/sizer.md section 3,
  design review E21). A compensation capacitor on each booster's output (cc) and one on out
  (cout), cap_mim_m3_1 plates, set them; the hand sizing takes 24 x 24 um on booster P, 12 x 12 um
  on booster N and 16 x 16 um on out. The earlier rule, each booster's unity-gain frequency
  between 3 times the loop's and the held node's pole, which the figures of section 7.3 were
  judged by, oscillated and is dropped.
- The fold node is held at 0.99 V, which gives the folding sources 0.21 V and the output pfet
  cascode 0.21 V at out = Vref and 0.16 V at out = Vref + 50 mV, its least slack (design review V5).
  The mirror drain is held at 0.22 V.
- Currents: 20 uA in each pair device, 10.5 uA in each output branch, 18.75 uA in each booster
  (6.25 uA a side and 3.125 uA a branch) and 15 uA assumed for the bias cell until it is drawn.
  Every current moves with the bias cell's resistor at the corner (design review V4).

### 7.2 Sizes

The sizes below are the hand sizing of `design/readout/paper.tcl`, where every group names its
length and finger width in um. Every transistor has fingers of 10 um, so W is 10 um times nf.
The compensation capacitors of section 7.1 were added to it later; the figures of section 7.3,
run at 402db43, are without them.

| group | device | L (um) | nf | current (uA) |
|---|---|---|---|---|
| pair (each side) | nfet_01v8_lvt | 1 | 8 | 20 |
| tail (each side) | nfet_01v8_lvt | 2 | 3 | 20 |
| folding source (each side) | pfet_01v8_lvt | 2 | 24 | 30.5 |
| pfet cascode (each side) | pfet_01v8_lvt | 0.5 | 6 | 10.5 |
| nfet cascode (each side) | nfet_01v8_lvt | 0.5 | 2 | 10.5 |
| mirror (each side) | nfet_01v8_lvt | 1 | 3 | 10.5 |
| R1, R2 | res_xhigh_po_5p73 | 5 | 3 in parallel | |
| booster P: pair, tail, folding source, cascode, mirror | nfet, nfet, pfet, pfet, nfet | 0.5, 2, 2, 0.5, 0.5 | 2, 1, 8, 2, 1 | 6.25 a side, 3.125 a branch |
| booster N: pair, tail, folding sink, cascode, mirror | pfet, pfet, nfet, nfet, pfet | 0.5, 2, 2, 0.5, 0.5 | 2, 1, 2, 1, 1 | 6.25 a side, 3.125 a branch |

### 7.3 Figures at the sign-off corners

The figures below are printed by `tclsh tcl/sizer.tcl paper` (`make paper`) at 402db43 on the
tables of `make tables` built from the table code of 1398fc9, which 402db43 keeps. The corners
use the sign-off pairing (ss with res and cap high, ff with low), and the bias scale is the
current's move with the resistance. The noise is the floor figure of doc/equations.md section 5
with the resistor body's 4kT R and the bias lines' two parts counted. The GBW and phase margin
are those of the loop in unity feedback on the stage's small-signal network with each booster's
own network (doc/equations.md section 3), and a booster's gain is that of its own network at 1 Hz
(section 4). The HD2 is that of the output node in open loop for a 0.1 V output at 1 MHz
(doc/equations.md section 6).

| corner | R1 + R2 (ohm) | bias scale | Gm (mS) | GBW (MHz) | phase margin (deg) | DC gain at Vref (dB) | DC gain at Vref - 0.3 V (dB) | booster gains (dB) | noise at 1 MHz (nV/rtHz) | offset, 3 sigma (mV) | HD2 at the output, 0.1 V at 1 MHz (dBc) | current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1196 | 1.000 | 0.340 | 43.0 | 69.4 | 85.7 | 89.2 | 39.8 / 30.0 | 18.1 | 4.66 | -75.7 | 113.5 |
| tt_m40 | 1195 | 1.000 | 0.375 | 46.8 | 70.6 | 87.3 | 90.2 | 39.5 / 29.9 | 15.0 | 4.94 | -76.1 | 113.5 |
| tt_85 | 1194 | 1.000 | 0.311 | 39.7 | 68.1 | 83.4 | 87.5 | 39.4 / 30.2 | 21.0 | 4.72 | -75.3 | 113.5 |
| ss_m40 | 1374 | 0.870 | 0.329 | 41.0 | 71.2 | 87.2 | 90.1 | 39.0 / 29.7 | 16.0 | 5.12 | -75.7 | 98.7 |
| ss_85 | 1372 | 0.870 | 0.273 | 34.8 | 69.1 | 84.7 | 88.5 | 39.6 / 30.3 | 22.4 | 4.72 | -75.0 | 98.7 |
| ff_m40 | 1017 | 1.176 | 0.437 | 54.5 | 69.8 | 86.9 | 90.0 | 39.8 / 30.0 | 13.9 | 4.75 | -76.4 | 133.5 |
| ff_85 | 1016 | 1.177 | 0.361 | 46.3 | 66.7 | 81.3 | 85.9 | 38.8 / 29.8 | 19.6 | 4.72 | -75.7 | 133.5 |
| sf_m40 | 1195 | 1.000 | 0.376 | 46.9 | 70.8 | 86.3 | 89.3 | 38.2 / 29.9 | 15.0 | 5.10 | -74.7 | 113.5 |
| sf_85 | 1194 | 1.000 | 0.312 | 39.7 | 68.7 | 84.0 | 87.9 | 39.3 / 30.5 | 21.1 | 4.69 | -73.9 | 113.5 |
| fs_m40 | 1195 | 1.000 | 0.374 | 46.7 | 70.1 | 87.5 | 90.4 | 40.1 / 29.7 | 14.9 | 4.78 | -77.8 | 113.5 |
| fs_85 | 1194 | 1.000 | 0.310 | 39.8 | 67.1 | 81.2 | 85.7 | 38.1 / 29.0 | 21.0 | 4.75 | -77.0 | 113.5 |

Each booster's figures against the sizing rule are listed below. The doublet is an estimate from
the booster's unity-gain frequency and DC gain (doc/equations.md section 3.3).

| corner | booster | A0 (dB) | unity-gain frequency (MHz) | over the loop's | held node's pole (MHz) | doublet (MHz) | rule |
|---|---|---|---|---|---|---|---|
| tt_27 | p | 39.8 | 152 | 3.54 | 160 | 127 | met |
| tt_27 | n | 30.0 | 153 | 3.56 | 528 | 137 | met |
| tt_m40 | p | 39.5 | 187 | 4.00 | 198 | 157 | met |
| tt_m40 | n | 29.9 | 180 | 3.85 | 609 | 161 | met |
| tt_85 | p | 39.4 | 128 | 3.22 | 139 | 106 | met |
| tt_85 | n | 30.2 | 136 | 3.42 | 462 | 121 | met |
| ss_m40 | p | 39.0 | 165 | 4.02 | 170 | 138 | met |
| ss_m40 | n | 29.7 | 160 | 3.91 | 520 | 143 | met |
| ss_85 | p | 39.6 | 114 | 3.28 | 122 | 95 | met |
| ss_85 | n | 30.3 | 123 | 3.53 | 393 | 109 | met |
| ff_m40 | p | 39.8 | 216 | 3.96 | 234 | 181 | met |
| ff_m40 | n | 30.0 | 205 | 3.76 | 732 | 183 | met |
| ff_85 | p | 38.8 | 145 | 3.13 | 160 | 121 | met |
| ff_85 | n | 29.8 | 150 | 3.24 | 557 | 134 | met |
| sf_m40 | p | 38.2 | 189 | 4.03 | 198 | 158 | met |
| sf_m40 | n | 29.9 | 187 | 3.99 | 646 | 167 | met |
| sf_85 | p | 39.3 | 130 | 3.28 | 141 | 108 | met |
| sf_85 | n | 30.5 | 143 | 3.61 | 491 | 128 | met |
| fs_m40 | p | 40.1 | 184 | 3.94 | 197 | 155 | met |
| fs_m40 | n | 29.7 | 171 | 3.67 | 580 | 154 | met |
| fs_85 | p | 38.1 | 124 | 3.11 | 136 | 103 | met |
| fs_85 | n | 29.0 | 121 | 3.04 | 439 | 109 | met |

The least saturation slack (VDS - VDSAT - 50 mV) of each corner over the output range
(Vref - 0.3 V to Vref + 50 mV for the main stage, the needed gate voltage for each booster) is
listed below. A booster's output voltage is given in its own frame, so booster N's is counted
from vdd.

| corner | least slack (mV) | device | out (V) |
|---|---|---|---|
| tt_27 | 31.6 | pcas2 | 0.83 |
| tt_m40 | 48.5 | pcas2 | 0.83 |
| tt_85 | 17.2 | pcas2 | 0.83 |
| ss_m40 | 53.5 | pcas2 | 0.83 |
| ss_85 | 24.1 | pcas2 | 0.83 |
| ff_m40 | 41.9 | pcas2 | 0.83 |
| ff_85 | 8.2 | pcas2 | 0.83 |
| sf_m40 | 53.1 | pcas2 | 0.83 |
| sf_85 | 23.0 | pcas2 | 0.83 |
| fs_m40 | 42.1 | pcas2 | 0.83 |
| fs_85 | 9.7 | pcas2 | 0.83 |

The binding rows, judged at their worst corner against the specification's bounds, are listed
below. The sizer will hold each of them with a margin of 10 % (architecture section 8).

| row | bound | figure | worst corner | worst figure | met |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | gain_db | fs_85 | 81.23 | yes |
| dc_gain | at least 60 dB | gain_low_db | fs_85 | 85.68 | yes |
| gbw | at least 20 MHz | gbw | ss_85 | 34.76 | yes |
| phase_margin | at least 60 deg | pm | ff_85 | 66.74 | yes |
| input_noise | at most 25 nV/rtHz | noise_floor | ss_85 | 22.42 | yes |
| supply_current | at most 150 uA | current | ff_85 | 133.54 | yes |
| offset | at most 6 mV | offset_3sigma | ss_m40 | 5.12 | yes |

On paper this sizing meets noise, offset, GBW, phase margin, gain and current together at all 11
corners, each with at least 10 % of margin past its bound, with every device at least 8.2 mV past
the 50 mV saturation rule (the output pfet cascode at out = Vref + 50 mV, ff_85). The phase margin
holds 66 deg at every corner, and every booster meets the sizing rule, with unity-gain frequencies
3.04 to 4.03 times the loop's. At its worst corner (ss_85) the noise of 22.4 nV/rtHz is made of
the pair (9.1 nV/rtHz a device), the folding sources (8.6 each), the mirror (8.2 each), the
resistor body (6.1), the tails (2.4 each), booster P (1.8) and smaller terms, of which the bias
lines give 0.34 (tail, imbalance), 0.47 (fold, imbalance) and 0.36 (mismatch budget). The 3 sigma
offset of 5.12 mV (ss_m40) is set by the folding sources (0.97 mV sigma), the mirror (0.97 mV) and
the pair (0.86 mV), with a systematic part of -0.18 mV from the boosters' own mirrors. These
shares are from `equations::noise_terms` and `equations::offset_terms` on the same tables at
402db43. Slew, power-up and the bias cell are not covered by these figures.

### 7.4 Before and after the loop repair

The first loop equation took the boosters at their DC gain (design review E7). On the loop
equation of doc/equations.md section 3 the earlier hand sizing, kept as
tests/cases/equations/paper_early.tcl, reads 41.9 deg at ff_85, and every one of its boosters has
a unity-gain frequency of only 1.1 to 1.6 times the loop's. The boosters' own mirrors (L 2 um)
and the output pfet cascode's gate (10 fingers), which booster P drives, hold those frequencies
down. The sizing was moved as
follows: shorter booster mirrors (L 0.5 um) and two-finger booster pairs at twice the current,
a pfet cascode of 6 fingers, 20 uA in the pair and 11 uA in each output branch, a mirror of
L 1 um and 3 fingers, and the fold node at 0.99 V. The worst-corner figures of the three runs are
given below.

| row | earlier sizing, first equation (f89b1e8) | earlier sizing, loop equation (1398fc9) | moved sizing, loop equation (1398fc9) |
|---|---|---|---|
| phase margin (deg) | 64.83 (fs_85) | 41.92 (ff_85) | 67.22 (ff_85) |
| GBW (MHz) | 32.20 (ss_85) | 36.10 (ss_85) | 34.71 (ss_85) |
| DC gain at Vref (dB) | 84.20 (fs_85) | 84.20 (fs_85) | 83.14 (ff_85) |
| DC gain at Vref - 0.3 V (dB) | 89.17 (fs_85) | 89.17 (fs_85) | 87.62 (fs_85) |
| noise at 1 MHz (nV/rtHz) | 20.53 (ss_85) | 20.53 (ss_85) | 22.59 (ss_85) |
| supply current (uA) | 124.71 (ff_85) | 124.71 (ff_85) | 136.48 (ff_85) |
| offset, 3 sigma (mV) | 4.25 (ss_m40) | 4.25 (ss_m40) | 5.20 (ss_m40) |
| least slack (mV) | 15.5 (ff_85) | 15.5 (ff_85) | 6.5 (ff_85) |
| boosters' unity-gain frequency over the loop's | not computed | 1.14 to 1.57 | 3.14 to 4.16 |

The first column is `make paper` at f89b1e8, the second `tclsh tcl/sizer.tcl paper --design
tests/cases/equations/paper_early.tcl` at 1398fc9 and the third `make paper` at 1398fc9. The
phase margin was bought with noise (+2.1 nV/rtHz), offset (+0.95 mV), current (+11.8 uA) and
9 mV of slack, all still inside their rows.

### 7.5 Before and after the term-by-term checks

The checks of design review E14 to E17 moved three parts of the equations: the output side's
fold impedance now counts the pair's drain current that the mirror returns, a booster's gain is
read from its own network, and the bias lines' imbalance is counted. On the new equations the
sizing of 1398fc9 held noise (22.61 nV/rtHz) and current (136.48 uA) less than 10 % inside their
bounds. The output branches were moved from 11 to 10.5 uA and each booster's currents from 6.5 and
3.25 uA to 6.25 and 3.125 uA. The worst-corner figures are given below.

| row | sizing of 1398fc9 (402db43) | moved sizing (402db43) | bound with 10 % margin |
|---|---|---|---|
| phase margin (deg) | 67.22 (ff_85) | 66.74 (ff_85) | at least 66 |
| GBW (MHz) | 34.71 (ss_85) | 34.76 (ss_85) | at least 22 |
| DC gain at Vref (dB) | 80.98 (fs_85) | 81.23 (fs_85) | at least 66 |
| DC gain at Vref - 0.3 V (dB) | 85.48 (fs_85) | 85.68 (fs_85) | at least 66 |
| noise at 1 MHz (nV/rtHz) | 22.61 (ss_85) | 22.42 (ss_85) | at most 22.5 |
| supply current (uA) | 136.48 (ff_85) | 133.54 (ff_85) | at most 135 |
| offset, 3 sigma (mV) | 5.22 (ss_m40) | 5.12 (ss_m40) | at most 5.4 |
| least slack (mV) | 6.5 (ff_85) | 8.2 (ff_85) | at least 0 |
| boosters' unity-gain frequency over the loop's | 3.14 to 4.16 | 3.04 to 4.03 | 3 to the held node's pole |

The first column is `tclsh tcl/sizer.tcl paper --design` on the sizing of 1398fc9 at 402db43, the
second `make paper` at 402db43. The gain falls by about 2 dB against section 7.4, because the
fold impedance now counts the pair's returned current. The noise and current now hold their
margin with 0.08 nV/rtHz and 1.5 uA to spare, the tightest rows of the sizing.

### 7.6 The sizer's design

The sizer (doc/sizer.md) starts from this hand sizing and keeps its topology, node voltages and
bias cell. `make size` at 3f460f8 finds a design of 106.0 uA at tt against the hand sizing's
113.5 uA, with 20 uA in the pair (L 1 um, 6 fingers), 10.5 uA in each output branch, four 5p73
segments in parallel for each of R1 and R2, both boosters at 5 uA, compensation plates of 12 x 12
um on out, 28 x 28 um on gp and 12 x 12 um on gn, and a 23.7 um square cap_mim_m3_1 for the
integrator. Its worst margins are offset 10.1 % (ss_m40), phase margin 11.1 % (ff_85), noise
12.2 % (ss_85), current 16.9 % (ff_85) and GBW 30.5 % (ss_85). Over the whole band its main loop
crosses 1 once with 19.5 to 20.6 dB of gain margin, and the boosters' local loops keep 84.5 to
85.9 deg (booster P) and 73.7 to 77.1 deg (booster N). The output pfet cascode keeps 1.4 mV past
the 50 mV rule at ff_85 (reports/sizing.md). Every device of it, run alone by ngspice at its
solved bias, carries the sizer's current within 1.75 % at every corner (`make bench-size` at b541a5d, doc/sizer.md sections 5 and 6).
The search reads each group's gate voltage with the kit's threshold term of its total width
(doc/tables.md section 3.4), which moved the search onto another path than that of f2f3576, whose
design drew 108.0 uA with a pair of L 0.5 um and 10 fingers. The sizer
writes these sizes into design/readout/readout_pair.sch, readout_ota.sch and the two booster
cells. The hand sizing stays the sizer's seed and the reference of the equation checks.

The sizing of b5cb59c (102.5 uA, no compensation plates) met every row of the equation layer at
its first crossing and rang in unity feedback at 94 to 140 MHz (design review E21).

The sized schematic's loop in unity feedback, with ideal bias lines from the equation layer, was
simulated by `tests/readout_ota.test` at 3f460f8. The results are listed below, each as the
equation layer's figure against ngspice's: the loop at its first crossing, its gain margin over
the whole band, and each booster's local loop.

| corner | GBW (MHz) | phase margin (deg) | gain margin (dB) | booster P's local loop (MHz, deg) | booster N's local loop (MHz, deg) | largest node error (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 33.71 / 33.72 | 67.53 / 67.93 | 20.0 / 20.8 | 7.2, 85.2 / 7.2, 85.4 | 25.1, 75.3 / 24.9, 76.0 | -2.0 (m2) |
| ss_85 | 26.11 / 26.19 | 67.99 / 68.42 | 20.4 / 21.3 | 4.9, 85.9 / 5.0, 86.0 | 18.3, 76.2 / 18.2, 76.7 | -1.2 (m2) |
| ff_85 | 35.22 / 35.29 | 66.67 / 67.07 | 19.5 / 20.0 | 7.9, 84.6 / 8.1, 84.7 | 27.1, 73.7 / 27.3, 73.7 | -2.3 (f2) |

After a 10 mV step on inp in unity feedback the output settles at all 11 corners: from 320 ns
to 1.2 us its peak-to-peak is under 0.001 mV at every corner, and it ends at 0.7899 to 0.7902 V
against 0.79 V (the same test). The sizing of b5cb59c, run by the same test, kept 22.4 to 49.4 mV
of peak-to-peak at tt_27, tt_85, ss_85, ff_85, sf_85 and fs_85, and sat at 31 mV at sf_m40.

## 8. Bias cell

### 8.1 Circuit

`readout_bias` gives the amplifier its ten bias lines from a cell of its own, with no ideal element.
Its ports are vdd, vss and the ten lines of readout_ota (bias_tail, bias_fold, bias_pcas, bias_ncas,
bp_tail, bp_fold, bp_cas, bn_tail, bn_fold, bn_cas). It is drawn by design/readout/draw.tcl and every
size is written by the sizer (tcl/bias.tcl, doc/sizer.md).

The core follows the summed bias of "Evolution of High-Speed Operational Amplifier Architectures"
(section X, eqs. 14 and 15) in CMOS. A PTAT loop of two nfets in weak inversion, M3 and M4 with eight
times its width on R1, sets I1 = UT ln(A4 m3 / A3) / R1 through the pfet mirror MP1, MP2. A VGS/R
loop sets I6 = VGS6 / R6: the follower M7 puts M6's gate voltage across R6, and R6's current
returns through the pfet diode MP7 and its mirror MP6 into M6's drain. MP7 has four fingers and
MP6 one, so M6 carries a quarter of I6, on 8 fingers of 10 um that hold VGS6 in weak inversion,
where it falls steeply with temperature (the reason for the split is given in section 8.6). The
plate CC6 (cap_mim_m3_1, 32 x 32 um) on M6's drain gives the VGS/R loop its dominant pole: without
it the loop rings after a supply ramp and never settles (design review D3). The pfets MPS1 and MPS2
sum a fixed share of each loop into the nfet diode MNS, MPS2 with as many fingers as MP7. R1 and R6
are res_xhigh_po_0p35 segments.

The PTAT share is chosen so that the sum is equal at -40 and 85 C at tt with the resistor's drift of
the kit's model card restored (design review D1). As ngspice simulates the cell, without that drift,
the summed current falls with temperature by the resistor's own drift.

MNS and the pfet diode MPD feed every other branch, a mirror output each. Two levels sit a fold-node
drop from the rails: nlev, the VGS of MLA less the VGS of the native follower MNAT, which holds the
mirror drain and booster N's fold node near 0.22 V, and plev, vdd less the VSG of MLP plus the VSG of
the pfet follower MFP, which holds the fold nodes near 0.99 V. Since nlev is the difference of an
lvt and a native threshold, it moves less over the corners than either. The native device thus sets
the nfet cascode lines. Each line is a replica of the device that it biases, as listed below.

| line | replica | how the replica copies the device's VDS |
|---|---|---|
| bias_pcas, bp_cas | diode MRPC, MRBPC on plev | cascode lines: the held node sits at plev |
| bias_ncas, bn_cas | diode MRNC, MRBNC on nlev | cascode lines: the held node sits at nlev |
| bias_fold, bp_fold | MRF, MRBF under the cascode replicas MRFC, MRBFC on their own cascode lines | the replica's drain is the fold node's level |
| bn_fold | MRNF under MRNFC on bn_cas | the same from vss |
| bias_tail | MRT under the self-cascode MRTC, both gates on the line | MRTC's VGS puts MRT's drain at the tail node |
| bp_tail | MRBT under MRBTC, a replica of booster P's input device with its gate on plev | booster P's input sits at the fold node |
| bn_tail | MRNT under MRNTC, a replica of booster N's input device with its gate on nlev | booster N's input sits at the mirror drain |

The sizer fits each replica's finger width and count, and its feeder's fingers, so that at tt_27 the
device gets its design current at its own VDS (within 3 %, on the least current) and each cascode holds
its node within 2 mV, and then predicts every line, every device current and the summed current at
each corner from the tables (reports/sizing.md section 8, reports/sizing_corners.csv).

### 8.2 Start-up

Both loops also hold with no current. Each has its own start-up: a sense pfet (MSP1, MSP2) on the
loop's pfet gate, three natives in series with their gates on vss as the pull-down (MSD1a-c,
MSD2a-c), and an injecting pfet (MST1 into n1, MST2 into d6). While a loop is dead its sense pfet is
off, the natives pull su1 or su2 low and the injecting pfet feeds the loop. Once the loop runs, its
sense pfet pulls su1 or su2 to within 10 mV of vdd and the injecting pfet lets go. One native alone
carries 2 uA at sf_85 with its gate on vss, which held MST2 on and added 5 uA to the VGS/R loop in a
first run. Three in series carry 0.4 uA there.

The injecting pfets are lvt devices of L 1 um and W 1.5 um. With its gate on its source, an
injecting pfet still leaks into its loop, and M6, on a quarter of I6, reads a leak into d6 as a
rise of VGS6. At L 0.5 um the leak at fs_85 is enough to lift the summed current past the
bias_current bound. A longer device leaks less, but its gate has to be pulled further down before
it starts a dead loop, so it starts the cell later.

### 8.3 Summed current and its drift

The bias_drift bench (benches/bias_drift.tcl, a command bench of signoff) runs the cell at -40, -15,
10, 27, 60 and 85 C at the corner's process, once as ngspice simulates the kit resistor and once
with the body of every res_xhigh_po of the cell drawn at the length whose body is the model card's
factor at that temperature (design review D1). Its figures at each process are listed below
(`signoff run` in `.ci/run` on a clean clone of c9b8752, on the schematic). The spread is
(largest - least) / I(27 C) over the six temperatures.

| process | sum at -40 / 27 / 85 C with the drift (uA) | spread with the drift | sum at -40 / 27 / 85 C as simulated (uA) | spread as simulated |
|---|---|---|---|---|
| tt | 0.882 / 0.920 / 0.933 | 5.53 % | 1.041 / 0.915 / 0.790 | 27.53 % |
| ss | 0.771 / 0.818 / 0.844 | 8.91 % | 0.919 / 0.814 / 0.706 | 26.10 % |
| ff | 1.030 / 1.058 / 1.062 | 3.06 % | 1.205 / 1.052 / 0.911 | 28.02 % |
| sf | 0.795 / 0.817 / 0.805 | 2.74 % | 0.940 / 0.812 / 0.678 | 32.29 % |
| fs | 0.971 / 1.028 / 1.094 | 11.96 % | 1.144 / 1.023 / 0.935 | 20.52 % |

The row bias_drift bounds the spread with the drift at 10 %. The reason is the amplifier's: its
current, GBW and noise are sized with 10 % of margin, and a bias current that moves more than that
over temperature in silicon would take the whole margin of one of them. The cell meets the bound at
tt, ss, ff and sf and misses it at fs (11.96 %), where the VGS/R part tilts with the nfet's
threshold slope while the PTAT weight is fixed at tt, so the row is printed as a stretch row and
listed in signoff/pending. As simulated, without the drift, the summed current falls by 20 to 33 %
from -40 to 85 C, and every current of the amplifier with it (design review D2). With the drift
restored the summed current no longer falls with temperature, so at 85 C the amplifier draws more
than as simulated, and at fs_85 its supply passes the 150 uA of the supply_current row (one-off
runs of readout_ota on readout_bias in unity feedback with the bias_drift bench's resistor lengths,
not kept in the project).

The equation of the core (`bias::core_currents`) against the bench at tt is listed below
(`tests/bias.test`, in `.ci/run` on a clean clone of c9b8752).

| temperature | with the drift, equation / bench (uA) | as simulated, equation / bench (uA) |
|---|---|---|
| -40 C | 0.8830 / 0.8817 | 1.0431 / 1.0414 |
| 27 C | 0.9209 / 0.9200 | 0.9160 / 0.9151 |
| 85 C | 0.9319 / 0.9325 | 0.7886 / 0.7895 |

Both slopes have the bench's sign: +0.0489 against +0.0508 uA with the drift, -0.2545 against
-0.2519 uA as simulated.

### 8.4 Lines and branch currents

The bias bench holds the cell's summed current and lines against the sizer's prediction at each
corner. The summed current lies within -0.46 to +1.05 % of it (the bias_current row, at most 5 %),
and the cascode line farthest from it within -9.05 to +10.38 mV (the bias_cascode row, at most
20 mV). Both rows are met at all 11 corners (the same run).

The branches bench drives readout_ota from readout_bias in unity feedback and holds every branch
current of the amplifier and its boosters against the sizer's design at the corner, the current
that each line gives its device as the sizer predicts it (the same run). At tt_27 the farthest is 2.30 % off (the
branches_tt row, at most 3 %, met). At the other corners the worst are listed below. Each lies in an
output branch, the difference of its stage's folding and tail currents: a booster's, except at
fs_m40, where it lies in the main stage's.

| corner | worst error |
|---|---|
| tt_m40 / tt_85 | 6.48 / 2.08 % |
| ss_m40 / ss_85 | 9.97 / 3.37 % |
| ff_m40 / ff_85 | 4.93 / 5.58 % |
| sf_m40 / sf_85 | 12.00 / 5.47 % |
| fs_m40 / fs_85 | 6.32 / 9.41 % |

The branches row (at most 5 % at every corner) is missed at seven corners and is printed as a
stretch row, listed in signoff/pending. The two sides of a booster differ by up to 6 % at one
corner, since its output side sits at the cascode gate it drives and not at its diode's voltage.

### 8.5 Power-up

The powerup bench ramps vdd from 0 V in 100 us and in 100 ns, every node at 0 V (uic), with no
nodeset and no .ic, and takes the summed current over the last 20 us of a 200 us run. After both
ramps the cell settles at every corner on the current of its operating point, within 1.05 % of
the sizer's (rows powerup_slow and powerup_fast, at most 5 %, met at all 11 corners; worst at
fs_85 for both ramps, the same run). Since the summed current after both ramps equals that of the
operating point at every corner, both start-up circuits let go. The current left in each is that of
its three natives in series with their gates on vss, 37 nA at tt_27 and 0.4 uA at sf_85 (one-off
runs of the three natives alone, not kept in the project); the sizer's supply figure leaves it out.
In the cold the natives pull the injecting pfets' gates down slowly. With nominal devices at fs_m40
the cell starts long after the fast ramp, though within the 180 us before the window that the rows
judge. Mismatch can delay it much further, and no row bounds the start-up time.

### 8.6 Stability of the VGS/R loop

The VGS/R loop is closed from d6 through the follower M7 to g6 and through M6 back to d6. CC6 gives
it its dominant pole at d6 and puts its unity-gain frequency near gm6 / (2 pi CC6). Its second pole
lies at g6, where M6's gate capacitance hangs on the source of M7, near gm7 / (2 pi Cgg6). In weak
inversion both transconductances are proportional to current, so the second pole stands above the
unity-gain frequency by about (I7 / I6) (CC6 / Cgg6). With MP7 four times MP6, M7 carries four
times M6's current, and M6 needs a quarter of the fingers for the same VGS6, so the ratio is
sixteen times that of a one-to-one mirror on a four-times-larger M6.

The bias_loop bench (benches/bias_loop.tcl, a command bench of signoff) cuts the gate of the
follower from d6 in a copy of the netlist and takes the loop gain there by double injection, with
readout_ota on the cell's lines in unity feedback and 1 pF on out. Its figures are listed below
(`signoff run` in `.ci/run` on a clean clone of c9b8752, on the schematic). The row
bias_settle_margin asks for at least 60 deg at every corner.

| corner | loop gain at 100 Hz | unity-gain frequency | phase margin |
|---|---|---|---|
| tt_27 | 32.6 dB | 0.253 MHz | 84.17 deg |
| tt_m40 | 33.1 dB | 0.394 MHz | 82.78 deg |
| tt_85 | 31.2 dB | 0.154 MHz | 85.78 deg |
| ss_m40 | 32.7 dB | 0.312 MHz | 83.94 deg |
| ss_85 | 31.3 dB | 0.128 MHz | 86.28 deg |
| ff_m40 | 33.4 dB | 0.509 MHz | 81.47 deg |
| ff_85 | 31.0 dB | 0.198 MHz | 85.13 deg |
| sf_m40 | 33.1 dB | 0.345 MHz | 83.19 deg |
| sf_85 | 30.3 dB | 0.118 MHz | 86.64 deg |
| fs_m40 | 32.5 dB | 0.443 MHz | 82.56 deg |
| fs_85 | 31.7 dB | 0.212 MHz | 84.82 deg |

The settle bench (benches/settle.sch) ramps vdd from 0 V in 100 ns under readout_ota in unity
feedback, with inp at 0.78 V through 1 kOhm and 1 pF on out, every node at 0 V (uic) and no
nodeset or .ic, and takes the peak-to-peak of d6 from 100 to 120 us. The row bias_settle asks for at
most 1 mV in each of 40 mismatch samples at ff_m40, where the loop's gain and unity-gain frequency
are highest. The largest of the 40 is 1.1e-6 mV (the same run), so every sample has settled.

### 8.7 Planted fault

The fault native_bias_moved (tests/faults/native_bias_moved.patch) gives MNAT four times its
fingers. The sizer predicts that the n-cascode lines rise by 52.0 to 80.7 mV over the corners
(reports/sizing.md section 8). In signoff's copy the bias_cascode row reads 51.5 to 81.9 mV at the
11 corners against its bound of 20 mV, so the fault is caught by bias_cascode (signoff's faults
check in the same run).
