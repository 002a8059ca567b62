# Equation layer of the read-out amplifier

## 1. Description

`tcl/equations.tcl` computes the figures of the degenerated folded cascode from the device,
resistor and junction tables (doc/tables.md). Each figure has one procedure, its inputs come from
the lookup layer, and every quantity is in SI units except transistor lengths and finger widths,
which are given in um as the kit's subcircuits take them. Each device group names its device, L,
finger width w and finger count nf; its drawn width is nf times w, and the tables are read at its
own finger width. A point outside a table's grid, or a width the table does not hold, is refused
with the table and axis named, and is never extrapolated.

The amplifier is described as a stage: an input pair with split tails and the degeneration
R1 + R2 between their sources, folding sources, cascodes on the fold side and the mirror side,
and a mirror. The same description serves the two boosters, which are folded cascodes without
degeneration and without a mirror-side cascode. A booster with a pfet input is described from
vdd, so that its voltages are distances from vdd and its groups name the opposite devices.

Each equation below starts from the survey "Evolution of High-Speed Operational Amplifier
Architectures" where it has a counterpart. The survey treats bipolar stages, and every expression
is derived again for the MOS devices of this circuit. Sections 9 and 10 give the check of each
equation against an independent ngspice run.

The symbols used throughout are listed below.

| symbol | meaning |
|---|---|
| gm, gmb, gds | gate, body and output conductance of a device at its operating point |
| eta | gmb / gm of the input pair device |
| R | R1 + R2, the simulated resistance of the degeneration at the corner |
| Gm | transconductance of the stage from the differential input to the output current |
| UT | kT/q |
| A | gain of a booster |
| Zf | impedance at the fold node without the cascode (folding source beside the pair's drain) |

## 2. Operating point and headroom

The tail node is found from the pair's VGS at its current, with the body effect of the source
above vss (VSB = Vs), by fixed-point iteration of Vs = Vref - VGS(ID, VSB = Vs, VDS = Vfold - Vs).
Every other device sits between fixed nodes: the fold node Vfold and the mirror drain Vmirror are
held by the boosters on the output side and by the cascode gate bias on the diode side. The mirror's
gates hang on the diode-side cascode's drain, which therefore sits at VGS of the mirror.

The slack of a device is VDS - VDSAT - 50 mV, with VDSAT the BSIM4 output parameter read from the
table at the device's own bias. The main stage is evaluated at out = Vref - 0.3 V, Vref and
Vref + 50 mV, and each booster at the gate voltage that its cascode needs. `equations::headroom`
returns the least slack of every device with the output voltage where it occurs, and
`equations::check_headroom` stops with the device, the corner, the output voltage and its
VDS - VDSAT named where a slack is negative.

The split tails keep R1 + R2 out of the DC path, because no current flows between the two
sources at balance. The stack therefore holds no resistor drop, unlike the survey's broken cascode,
whose emitter resistors carry the tail current of each side.

## 3. Transconductance and GBW

The survey (section VIII.A, eq. 9) gives the unity-gain frequency of the broken cascode as
1 / (2 pi (R1 + R2) Cc), which assumes that R1 + R2 is much larger than the emitter resistances and
that one side's current charges Cc.

For the MOS pair the drain current is id = gm vg - (gm + gmb) vs, because the pair's body is on vss
and the source moves. With a differential input vd and ideal tails, symmetry gives vs1 = -vs2 = vs
and the current through R is i = 2 vs / R. Solving the source node gives

    i = gm vd / (2 + (gm + gmb) R)

The mirror returns the diode side's current to the output, so the output current is 2i and

    Gm = 2 / (R (1 + eta) + 2 / gm)

The survey's form is the limit gm R >> 2 with eta = 0 of a stage that delivers one side's current,
which is Gm = 1/R, half of this circuit's 2/R. The GBW in unity feedback is Gm / (2 pi Cout), where
Cout is the load, the total drain capacitance of the two output cascodes from the tables, and the
area and perimeter junction capacitance of their drains (section 6). Section 10 shows that ngspice
follows Gm = 2 / (R (1 + eta) + 2/gm) and not the survey's form.

## 4. DC gain

The output resistance is that of the two cascoded paths in parallel. Looking into the drain of a
cascode whose source sees an impedance Zs,

    Rup = ro + Zs (1 + (gm (1 + A) + gmb) ro)

where A is the gain of the booster that drives the cascode's gate (A = 0 for a cascode with a
fixed gate). On the fold side Zs is the folding source's ro beside the pair's drain impedance,
ro_pair + (1 + (gm + gmb) ro_pair) Zsource, with Zsource the tail's ro beside R + 1/(gm + gmb). On
the mirror side Zs is the mirror's ro. The DC gain is Gm (Rup || Rdown). Each booster is a folded
cascode of its own, and its gain follows from the same expression with R = 0 (Gm = gm of its input
device) and its simple mirror as the lower path.

The gain is evaluated at out = Vref and out = Vref - 0.3 V, where the nfet cascode has the least
VDS and the lowest gm ro.

## 5. Noise at 1 MHz

Every source is referred to the input through the same Gm. For a noise current in between drain and
source of pair device M1, the source node equations give an output current 2 in / (2 + (gm + gmb) R),
and dividing by Gm gives in / gm. Each pair device thus adds in^2 / gm^2, independent of R.

A noise current it of one tail flows into its source node. The same node equations give an output
current it (gm + gmb) R / (2 + (gm + gmb) R), and the input-referred term is it R (1 + eta) / 2. The
two tails add 2 it^2 (R (1 + eta) / 2)^2.

A noise voltage vR in series with R drives the current vR / (R + 2/(gm + gmb)). Referred through Gm
it becomes vR (1 + eta), so the resistor term is 4kT R (1 + eta)^2. The survey's section VIII.D,
eq. 13, gives the resistor noise as sqrt(4kTRB) (the translator notes that k was missing in the
original), which is the same term with eta = 0. With the body on vss the pair loses part of its
input to the body effect while the resistor's noise is not attenuated, so the resistor weighs
(1 + eta)^2 more in this circuit.

The folding sources and the mirror devices deliver their noise current to the output with a gain of
about one, so each adds in^2 / Gm^2. A cascode's noise current leaves mostly through its own
channel; the share 1 / (1 + gm (1 + A) |Zs|) reaches the output, with Zs the node impedance below
it at 1 MHz (ro beside the node capacitance). A booster's input noise moves the node that it holds,
so the output current is vn / |Zs| and the term is (vn / (|Zs| Gm))^2, with vn the booster's own
input noise from the same equations.

The bias cell feeds the gates of both tails and both folding sources. Its noise on such a line is
common to both sides, so the mirror subtracts it, and only the part that the two devices' mismatch
leaves reaches the output: (sqrt(2) gm vline sigma(dI/I))^2 times the square of the line's referral
weight, with sigma(dI/I) of one device. The line noise
is an input of the design (30 nV/rtHz is assumed until the bias cell is drawn).

Each device's current noise is 4kT gamma gm plus its flicker noise at 1 MHz, both read from the
tables. In weak inversion the model's gamma lies below the shot-noise limit n/2 (design review T2).
The figure `model` takes the table's gamma, which is what ngspice's .noise gives. The figure
`floor` takes the larger of the table's gamma and the smaller of n/2 and 2/3, with n/2 = 1/(2 UT
gm/ID), and is the figure that the sizing holds to the limit.

ngspice gives the kit's res_xhigh_po body no thermal noise (design review V2), so a .noise run of
the kit's resistor gives only the noise of its end pieces. The equation keeps the full 4kT R term.
Its check therefore runs the transistor terms against .noise with the kit's resistors and the
resistor term against a run in which ideal resistors of the same simulated value replace the kit's.

## 6. Distortion at the high-impedance node

The survey (section V, eq. 6) writes the junction capacitance as C = CJ / (1 - V/VJ)^MJ and gives
the second harmonic of a resistor RS driving a junction capacitance (eq. 7), and of the broken
cascode's output node with R = ro_pt || ro_nt (eq. 8).

The output node is taken as a linear conductance 1/R in parallel with a charge q(v) = c0 v + c1 v^2 / 2,
driven by a current of amplitude I at angular frequency w. The first-order voltage is
V1 = I R / (1 + j w R c0). The second-order charge c1 v1^2 / 2 holds a component at 2w of amplitude
c1 |V1|^2 / 4, whose current 2w c1 |V1|^2 / 4 flows into the node impedance at 2w. Relative to the
fundamental this gives

    HD2 = w c1 R |V1| / (2 sqrt(1 + (2 w R c0)^2))
        = pi f c1 R (I R) / (sqrt(1 + (w R c0)^2) sqrt(1 + (2 w R c0)^2))

At low frequency this equals the survey's eq. 7 with vin = I R. At high frequency (w R c0 >> 1) it
falls to c1 |V1| / (4 c0), while the survey's expression falls to a quarter of that.
`equations::hd2` returns both, and section 10 shows which ngspice follows.

c0 is the load and the total drain capacitance of the output devices, and c1 comes from their drain
junctions. For each junction part (area AD, perimeter PD and the gate edge W) the table gives CJ,
MJ and PB, scaled with temperature from the kit's tnom of 30 C by TCJ and TPB. The capacitance
falls as the reverse bias VR rises, dC/dVR = -C MJ / (PB + VR). An nfet drain is reverse-biased by
the node voltage itself, so its dC/dv is negative. A pfet drain in its n-well at vdd is
reverse-biased by vdd - v, so its dC/dv is positive. The two enter c1 with opposite signs, as in the
survey's ct1 = cjc1p - cjc1n + cjs1p + cjs1n. AD and PD follow the rule of the kit's xschem symbols
(0.29 um drain stripes).

## 7. Bias

The survey (section X, eqs. 14 and 15) sums a PTAT current I = VT/R ln(A2 A5 / (A3 A4)) from a loop of
bipolar devices with a current I = Vbe / R6, so that the rising and falling slopes cancel.

The CMOS loop uses two nfets in weak inversion, M3 diode-connected with its source on vss and M4 with
A4/A3 times its width and its source on R, both carrying the same current. The loop is
VGS3 = VGS4 + I R. In weak inversion ID = A I0 exp((VG - VT0)/(n UT)) exp(-VS/UT), with VG and VS
taken from the body. M4's body is on vss, so its source voltage I R acts with weight 1/UT, and

    I R = UT ln(A4 / A3)

without the slope factor n. A loop whose devices have their bodies on their sources (pfets in their
own wells) gives I R = n UT ln(A4/A3) instead, the form with n. `equations::ptat` solves the loop
itself, VGS3(I) - VGS4(I, VSB = I R) - I R = 0, with both VGS read from the tables at their current
and body bias, and reports the closed form beside it.

The second current is I6 = VGS6(I6) / R6, solved from the table in the same way (`equations::vgs_r`).
VGS6 falls with temperature at low current density, so I6 falls. `equations::bias_flat` takes both
currents at -40 and 85 C and returns the ratio of the two mirror factors that makes the sum equal at
both ends. The resistances are the simulated ones of the corner, which are flat in temperature
because ngspice ignores the card's tc1 (doc/tables.md section 6).

Every current of the amplifier is set by the bias cell against a res_xhigh_po, so at a corner the
currents move by R(tt, 27 C) / R(corner). This is +18 % at ff with low resistors (design review V4).

## 8. Offset

The kit gives each device a threshold shift of sigma = Avt / sqrt(W L) (W and L in um), with Avt
the constant sw_mm_vth0 of the device in the kit's models_global.spice, read at run time. Two
matched devices differ by sqrt(2) sigma, and their current differs by gm times that.

The pair's threshold difference appears at the input as it is. A tail current difference refers
through R (1 + eta) / 2, as its noise does. The folding sources' and the mirror's current differences
refer through 1/Gm. A cascode's threshold difference moves its source node, and the resulting
current is attenuated by (1 + A) Zs. A booster's input offset moves the node that it holds by the
same voltage, so its sensitivity is 1 / (Zs Gm), the folding source's gds over Gm (design review
V3).

No DC current flows in R1 + R2 at balance with split tails, so the resistors' I dR adds nothing.
Their mismatch only changes R, and so Gm, by a fraction.

The systematic offset is zero for the main stage, because each booster holds the output side's
node to the diode side's. A booster's own simple mirror sees its two drains at different voltages,
and the resulting systematic offset of the booster is referred like its random offset. The figure
judged is the mean plus three sigma, |systematic| + 3 sigma.

## 9. Checks against ngspice

Each equation is checked at one point against an independent ngspice run of a small test circuit
(tests/equations.test, circuits in tests/cases/equations/). The test circuits use the kit's
devices and resistors and may hold ideal sources and ideal boosters. The figures are given in
section 10 with the run that made them.

The test circuits are listed below.

| circuit | content | used for |
|---|---|---|
| ota_core.sp with res_kit.sp | the main stage of design/readout/paper.tcl with R1 and R2 each two 5p73 segments of 5 um in parallel, gate voltages from `equations::stage_points`, ideal boosters (E sources of gain 0 or 30), 1 pF, unity feedback at DC only | headroom (ota_op.sp), gain and GBW (ota_ac.sp), noise (ota_noise.sp), offset (ota_mc.sp, 40 seeds with the kit's mismatch switch on) |
| ota_core.sp with res_ideal.sp | the same with ideal resistors of the simulated segment value | the resistor noise term (ota_noise_ideal.sp) |
| hd2.sp | a node at 0.6 V with 1 MOhm, 10 fF and the drains of an off nfet (W 50 um) and an off pfet (W 100 um), driven by 150 nA at 1 MHz; transient with a DFT over 10 late periods, and the runs with one drain only | HD2 |
| booster.sp | booster P of design/readout/paper.tcl, placed at tt_27 (input at 0.98 V), its output held at its working voltage through 1e9 H | booster gain |
| ptat.sp | M3 (4 fingers) and M4 (32 fingers) of nfet_01v8_lvt, L 2 um, with a 5 um res_xhigh_po_0p35 and an ideal mirror | PTAT current |
| vgsr.sp | M6 (1 finger, L 2 um) with three 10 um res_xhigh_po_0p35 segments and an ideal mirror | VGS/R current |

## 10. Check figures

The table below gives each check of `tests/equations.test` at 3b1337e on the tables of
`make tables` at 5900d73, all at tt and 27 C unless named. Each figure is the equation's against
the ngspice run's.

| check | equation | ngspice | limit |
|---|---|---|---|
| headroom, VDS - VDSAT of the 12 devices | largest error -1.7 mV (pair2) | | 30 mV |
| DC gain, no boosters | 50.0 dB | 47.4 dB | 3 dB |
| DC gain, boosters of gain 30 | 77.1 dB | 75.9 dB | 3 dB |
| GBW, with the fold and mirror poles | 36.81 MHz | 38.40 MHz | 10 % |
| GBW, first order Gm / (2 pi Cout) | 51.33 MHz | 38.40 MHz | not a check |
| GBW, the survey's 1 / (2 pi (R1 + R2) C) | 84.50 MHz | 38.40 MHz | must lie outside 10 % |
| phase margin | 65.2 deg | 61.4 deg | 5 deg |
| DC gain of booster P (simple mirror, no degeneration) | 41.0 dB | 40.2 dB | 3 dB |
| supply current of the main stage | 67.0 uA | 67.1 uA | 5 % |
| noise at 1 MHz, transistor terms (kit resistors) | 17.27 nV/rtHz | 17.33 nV/rtHz | 10 % |
| noise at 1 MHz, resistor term (ideal resistors) | 6.33 nV/rtHz | 6.36 nV/rtHz | 10 % |
| noise at 1 MHz, total | 18.39 nV/rtHz | 18.46 nV/rtHz | 10 % |
| offset, 3 sigma, 40 samples | 4.21 mV | 4.02 mV | 25 % |
| HD2, both drains | -58.1 dBc | -59.5 dBc | 3 dB |
| HD2, nfet drain only | -45.3 dBc | -45.0 dBc | 3 dB |
| HD2, pfet drain only | -43.9 dBc | -43.7 dBc | 3 dB |
| HD2, the survey's expression, both drains | -66.6 dBc | -59.5 dBc | must lie outside 3 dB |
| PTAT current at -40, 27 and 85 C | 1.583, 1.862, 2.139 uA | 1.543, 1.830, 2.116 uA | 5 % |
| VGS/R current at -40, 27 and 85 C | 2.354, 2.137, 1.963 uA | 2.354, 2.137, 1.962 uA | 5 % |
| sum at the flat ratio 0.704 | | spread 0.79 % from -40 to 85 C | 2 % |

Three results settle a question that the survey leaves open.

- GBW. ngspice follows Gm = 2 / (R (1 + eta) + 2/gm), with the mirror's pole-zero doublet and the
  fold node's pole taken into the loop gain. The first-order Gm / (2 pi Cout) reads 34 % high at
  this sizing, because the mirror's gate node (two mirror devices of 40 um by 2 um) puts a pole
  near 35 MHz, close to the unity-gain frequency. The survey's form reads 2.2 times high.
- HD2. The node of hd2.sp has w R c0 near 1, where the two expressions differ most. This
  project's form lies within 1.4 dB of the transient in all three runs. The survey's expression
  lies 7 dB under it. The transient's phase shows the nfet's and the pfet's second harmonics
  187 degrees apart, so the two c1 terms have opposite signs. Adding them with one sign, or
  taking the nfet drain as a pfet drain, turns the prediction's sign or its size by more than the
  limit, which the tests hd2-sign-swapped and hd2-drains-swapped show.
- PTAT. The loop solved with the table's VGS of both devices is within 2.6 % of ngspice. The
  closed form UT ln(A4/A3) / R gives 1.140, 1.467 and 1.751 uA, 20 to 28 % low. The loop
  voltage I R is 58 to 78 mV against UT ln 8 of 42 to 64 mV. The table's VGS carries M4's drain
  bias and its body bias, which the weak-inversion form leaves out. The closed form is therefore
  reported, never used.

The noise check also shows the simulator's resistor limitation. With the kit's res_xhigh_po the
.noise run gives 56.1 nV/rtHz of resistor noise at the output, against 326.4 nV/rtHz with ideal
resistors of the same value (17 %). Every noise bench of the project adds the body term (design
review V2).
