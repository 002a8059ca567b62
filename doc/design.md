# Design notes: the read-out amplifier

## 1. Pair polarity, Vref and the headroom sum (design review R1)

### Circuit
The amplifier is a folded cascode with an nfet input pair. Each pair device has its own tail current
sink (split tails); R1 + R2 lie between the two sources, so at balance no DC current flows in them and
their drop stays out of the stack. The pair's drains fold into pfet current sources at the top; the
folded current runs through pfet cascodes to the output node, and an nfet cascoded mirror at the bottom
returns the other side to the same output. In unity feedback out = inn = inp = Vref.

The pair is sky130_fd_pr__nfet_01v8_lvt, W 20 um, L 0.5 um, nf 2 (two 10 um units for each device in
the ABBA layout), 20 uA per device (1 uA/um), body on vss. R1 = R1a + R1b and R2 = R2a + R2b, each
segment sky130_fd_pr__res_xhigh_po_2p85 with L 2 um, drawn interdigitated as R1a R2a R2b R1b beside the
pair (layout/pair.tcl); their value is the sizer's to set (step 2). The other devices
of the branch are not drawn yet; their planned sizes (first hand sizing, until the sizer of step 2 sets
them) are:

| device | kit name | W (um) | L (um) | current (uA) |
|---|---|---|---|---|
| tail sink (one per side) | nfet_01v8_lvt | 16 | 1.0 | 20 |
| folding source (one per side) | pfet_01v8_lvt | 80 | 1.0 | 40 |
| pfet cascode | pfet_01v8_lvt | 40 | 0.5 | 20 |
| nfet cascode | nfet_01v8_lvt | 8 | 0.5 | 20 |
| nfet mirror | nfet_01v8_lvt | 8 | 1.0 | 20 |

### The sum
Each device is held at VDS - VDSAT >= 50 mV (architecture section 8). At out = inn = inp = Vref:

- tail: the tail node sits at Vs = Vref - VGS(pair, VSB = Vs). Tail slack = Vs - VDSAT(tail) - 50 mV.
- pair: the fold node may sit at most at VDD - VDSAT(fold) - 50 mV. Pair slack =
  VDD - VDSAT(fold) - 50 mV - Vs - VDSAT(pair) - 50 mV. The fold node's real place is set later by
  the pfet cascode's gate bias.
- output branch, top: VDD - Vref >= [VDSAT(fold) + 50 mV] + [VDSAT(pfet cascode) + 50 mV].
- output branch, bottom: Vref >= [VDSAT(mirror) + 50 mV] + [VDSAT(nfet cascode) + 50 mV].
- output branch, bottom, at the low end of the output range: the same with out = Vref - 0.3 V (the
  planned full-scale swing; section 2). The VDSAT values are those read at out = Vref.

### Figures
Run: `make vgs` (tcl/vgs.tcl --vref 0.78 --swing 0.3, one ngspice 45 run a corner, ngbehavior=hsa) at commit
802407c, on that commit's schematic; the same run at 949518a gives the same figures. Pair VGS comes from the pair device with its gate at Vref = 0.78 V and an
ideal 20 uA sink on its source: the body effect is in it. VGS at VSB = 0 is the same device with its
source on vss. VDSAT is BSIM4's, read with `@m...[vdsat]` on each device diode-connected at its
current. All at 1.2 V.

Pair at its planned density (V):

| corner | VGS, body effect in (V) | VGS at VSB 0 (V) | body effect (mV) | tail node Vs (V) | VDSAT pair (V) |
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

VDSAT of the planned devices and the slack of each part of the sum (slack is beyond the 50 mV margin):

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

Least slack: 5 mV, the top of the output branch at fs_85. Next: 24 mV, the tail at fs_m40. The sum
fits at all 11 corners with Vref = 0.78 V, but thinly; the sizer (step 2) must keep both margins.

### Why this polarity and this Vref
- nfet pair. A pfet_01v8_lvt pair puts Vref low: Vref <= VDD - VSG - VDSAT(tail) - 50 mV. The design
  review (finding R1) gives the pfet's VSG as 0.73 to 0.84 V at sf -40 C, so Vref would be about 0.3 V
  or less, and the output's bottom stack (nfet cascode and mirror, each with 50 mV margin) has no room
  at out = Vref. That figure is the review's; this project has not simulated the pfet pair.
- Vref = 0.78 V. The tail's slack grows with Vref and the output top's shrinks by the same amount. The
  two meet at fs: 24 mV at fs_m40 (tail) and 5 mV at fs_85 (top). Vref is not moved lower, because
  the tail's slack also has to hold the pair's VGS mismatch and the body effect of a tail node that
  moves with the input.
- Output swing: the output has room downward (bottom slack at least 416 mV at out = Vref, and
  116 mV at out = Vref - 0.3 V, both at ss_85) and none upward (5 mV at fs_85). The integrator must therefore take its charge so that out falls from Vref:
  charge flows into inn, and out = Vref - Q/C. See section 2.
- Body tie: the pair's body is on vss (p-substrate). Tying it to the source would need an isolated
  p-well (deep n-well) for each device, since the split tails give the two devices two source nodes.
  The body effect costs 22 to 41 mV of VGS (table above); it stays in the sum.

## 2. Rules for parts not built yet (second review of the plan)

- Start-up of the bias cell. The self-biased PTAT and VGS/R loops also have a state at near-zero
  current. The bias cell gets a start-up circuit that lets go once the loop runs, and a gating
  transient bench: vdd ramped from 0 V (a slow and a fast ramp), all nodes discharged, no nodeset and
  no .ic, at all 11 corners. It passes only when the bias current and out reach their design values.
  An operating-point bench alone cannot show this: a solved operating point may land on the wanted
  state, and supply_current has only a maximum, which the dead state also meets.
- Output range of the integrator. The charge is taken into inn, so out moves down from Vref (section
  1). The full-scale swing is planned at 0.3 V, out from Vref = 0.78 V down to 0.48 V; the sizer
  picks the integrator's capacitor for it. On today's planned sizes the output bottom keeps 116 mV
  of slack at 0.48 V (ss_85, section 1); the gain (60 dB) and every
  device's VDS - VDSAT >= 50 mV must hold at both ends of the output range (out = Vref and
  out = Vref - full scale) at all 11 corners, and the integrator's full-scale error gets a gating
  limit in the integ bench. A dc_gain row measured at out = Vref alone does not show a cascode that
  leaves saturation partway through the swing.
