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

Each device point is read at its current: the gate voltage comes from `lookup::vgs_at` on id/w,
and gm/id, gm/gds, VDSAT and the capacitances from the table at that voltage. A group of nf
fingers carries the kit's threshold term of its total width, so the table's finger is read at the
group's VGS plus that term (doc/tables.md section 3.4). The point's vgs is the group's own, the
gate voltage that the bias cell must give, and its vth is the group's.

The slack of a device is VDS - VDSAT - 50 mV, with VDSAT the BSIM4 output parameter read from the
table at the device's own bias. The main stage is evaluated at out = Vref - 0.3 V, Vref and
Vref + 50 mV, and each booster at the gate voltage that its cascode needs. `equations::headroom`
returns the least slack of every device with the output voltage where it occurs, and
`equations::check_headroom` stops with the device, the corner, the output voltage and its
VDS - VDSAT named where a slack is negative.

The split tails keep R1 + R2 out of the DC path, because no current flows between the two
sources at balance. The stack therefore holds no resistor drop, unlike the survey's broken cascode,
whose emitter resistors carry the tail current of each side.

## 3. Transconductance and loop gain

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
which is Gm = 1/R, half of this circuit's 2/R. The first-order unity-gain frequency is
Gm / (2 pi Cout), where Cout is the load, the total drain capacitance of the two output cascodes
from the tables, and the area and perimeter junction capacitance of their drains (section 6). It
is reported beside the loop's figure but never judged, because the poles of the fold and mirror
nodes, the boosters and the inverting input all lie within a few times of it (section 10).

### 3.1 Small-signal network

The unity-gain frequency and the phase margin come from the loop gain of the amplifier in unity
feedback, solved on the stage's small-signal network one frequency at a time
(`equations::network`). Each device enters with gm, gmb and gds at its operating point and with
its nine capacitances cxy = dQx/dVy over gate, drain and source, the bulk as reference, read from
the tables (doc/tables.md section 3.2). Every drain, and every source that is off a rail, adds its
area and perimeter junction at the node's own reverse bias. R1 + R2 joins the two tails, the load
sits on the output, and the rails and bias lines are AC ground. The nodes are listed below.

| node | meaning |
|---|---|
| s1, s2 | sources of the pair (one node in a booster, which has no R1 + R2) |
| f1, f2 | fold nodes of the diode side and of the output side |
| d1 | drain of the diode-side cascode and gates of the mirror |
| out | output |
| m1, m2 | mirror drains under the nfet cascodes |
| gp, gn | gates of the output pfet and nfet cascodes, driven by boosters P and N |
| inn | inverting input, the gate of pair2, tied to out through the loop probe |

A booster drives its output gate with A(jw) (v_ref - v_held), where the held node is the output
side's (f2 for booster P, m2 for booster N) and the reference is the diode side's (f1, m1). The
booster enters the network by its Thevenin form at the gate: A(jw) is its own network's
open-circuit gain, solved at the same frequency with its compensation capacitor (cc) and no other
load, and Y(jw) is that network's output admittance with its inputs held (`equations::booster_port`).
The gate's row adds Y v(gate) - Y A (v_ref - v_held), and the gate keeps the cascode's own
capacitances, so that cgd to out and cgs to the held node load the booster as they do in the
circuit. Each booster's input devices load the reference and the held node with cgg + cgs (cgs is
negative), the part of their gate capacitance that their common source does not follow. An ideal
booster ({gain A} in the design) enters as a source of 1 kS of gain A and loads nothing.

Before the Thevenin form the gate was forced to A(jw) times its input through 1 kS, with A(jw)
loaded by the cascode's cgg to ground. On the sizing of b5cb59c that form read the main loop's
gain margin 2.6 to 4.1 dB above the probe runs: 5.0, 5.2 and 6.5 dB at tt_27, ss_85 and ff_85,
from a one-off sweep of the equation layer of b5cb59c (1 kHz to 10 GHz, 40 points a decade, a
script of this change's work that the project does not keep), against 2.3, 2.6 and 2.4 dB from
the probe runs of `tests/readout_ota.test` of f2f3576 on the sizes of b5cb59c. The gate's
coupling to out and to the held node was missing (design review E21).

### 3.2 Loop gain and phase margin

The loop is broken at the inverting input by Middlebrook's double injection, as the loop bench
measures it: a voltage source and then a current source between out and inn give the voltage
ratio Tv and the current ratio Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2) (`equations::loop_gain`).
The two injections are two right-hand sides of one elimination. The capacitance that pair2's gate
presents to the output is thereby part of the loop, and so is the current that the output
cascodes feed back into inn through the pair. The unity-gain frequency is found by regula falsi
between a hundredth and ten times the first-order figure, and the phase margin is 180 deg plus
the phase of T there (`equations::loop`).

### 3.3 The whole band and the boosters' local loops

A phase margin read at the first crossing of 1 passes an amplifier that rings: on the sizing of
b5cb59c the loop gain rose again above its first crossing to a peak near 0 dB at 94 to 140 MHz,
and the amplifier oscillated there in unity feedback (design review E21). The equation layer
therefore reads each loop over the whole band (`equations::band`): sampled at a fixed count of
points a decade, with the phase unwrapped from the first sample, it gives every crossing of 1
(refined by regula falsi, each marked down or up), the phase margin at the first, the gain margin
(minus the greatest |T| where the phase passes an odd multiple of 180 deg, found by bisection) and
the greatest local maximum of |T| above the first crossing (found by golden section). A loop that
never crosses 1 in the band is an error.

`equations::stability` reads three loops this way: the main loop in unity feedback, and each
booster's local loop (booster, cascode, held node), broken by the same double injection between
the booster's output (its own node, gpx or gnx) and the gate that it drives, with the main loop
closed through 1 kS from out to inn. The sizer reads them from 100 kHz to 10 GHz at 8 points a
decade; `tests/readout_ota.test` reads the equation and the probe runs from 1 kHz to 10 GHz at 40
points a decade with the same procedure (`equations::sampled` interpolates a simulated loop for
it).

Each booster's own unity-gain frequency fu is the frequency where its own network's gain, loaded
by the cascode's cgg and its compensation capacitor, falls to 1. The pole of the node that it
holds is (gm + gmb) / (2 pi C) of the output cascode, with C the held node's capacitance in the
network. The booster's own pole fu / A0, lifted by the local loop through the cascode, gives the
doublet at fu / A0 (1 + A0 / (1 + eta)), with eta = gmb / gm of the cascode. `make paper` and the
sizer's report print these figures with each local loop's crossing and phase margin. The earlier
rule of architecture section 8, fu between three times the loop's unity-gain frequency and the
held node's pole, is no longer a rule of the sizer: the sizing of b5cb59c met it at every corner
with fu at 0.8 times the held node's pole and still oscillated (doc/sizer.md section 3).

The one-pole form A0 / (1 + jw A0 / wu) with the booster's own fu is also accepted as a booster
response. On the transistor check circuit at tt_27 it reads the phase margin 1.9 deg under both the
loop on the boosters' own networks and the probe run (case booster-one-pole, section 10). The
booster's fold node and mirror put poles near fu, which pull fu under the booster's gain-bandwidth,
so a single pole through the same fu reads the gain low at the loop's frequencies. At 38.7 MHz,
the unity-gain frequency of the transistor check circuit's loop at tt_27, booster P's own network
gives a gain of 5.64 at -107 deg and the one-pole form 3.93 at -88 deg (case booster-gain-at-loop,
`tclsh tests/all.tcl equations.test` at ab5f03c). The loop is therefore solved on each booster's own network, and the
doublet above is an estimate from fu and A0 alone.

### 3.4 What the first loop equation left out (design review E7)

The first loop equation took a pole at each fold and mirror node, lifted booster P's fold-node pole
by 1 + A0 with the booster's DC gain, and was checked against a test circuit whose inverting input
was grounded at AC. It read 65.2 deg against 61.4 deg from that circuit, and 64.8 deg at the worst
corner of the hand sizing of the time. Five terms were missing or misplaced.

- The booster's gain at the loop's frequencies. Near 40 MHz a booster of 31 to 41 dB with fu of 100
  to 200 MHz gives a gain of 3 to 5, not 35 to 110, so the held node's impedance is far higher than
  the DC gain makes it. On the new equation the earlier hand sizing reads 41.9 deg at ff_85, where
  the first equation gave 64.8 deg at fs_85 (doc/design.md section 7.4).
- The booster's reference. Each booster compares the held node with the diode side's node, which
  moves with the signal. The first equation took the reference as fixed and so left out a lead
  of a few degrees.
- The pair's drain transcapacitance. The pair feeds charge from its gate to the fold node directly
  (cdg of pair1 is -130.0 fF against a cgg of 382.9 fF in the check circuit at tt_27, case
  capacitance-parts at ab5f03c), which adds a lag like a right-half-plane zero.
- The capacitance of the cascode's source. The first equation put cgg of the cascode on the fold
  node. Driven from its source, a cascode presents only css (29.7 fF for the diode-side pfet
  cascode against a cgg of 69.6 fF in the same case), because the parts of its gate charge that
  couple to the bulk and to the drain do not load its source.
- The inverting input. With the loop closed at AC, pair2's gate and its share of the tail node load
  the output, where the earlier test circuit grounded inn and left the same capacitance out
  (design review E12).

The two capacitance figures are read from the tables by `equations::small` at the check circuit's
operating point.

## 4. DC gain

The output resistance is that of the two cascoded paths in parallel. Looking into the drain of a
cascode whose source sees an impedance Zs,

    Rup = ro + Zs (1 + (gm (1 + A) + gmb) ro)

where A is the gain of the booster that drives the cascode's gate (A = 0 for a cascode with a
fixed gate). On the fold side Zs is the folding source's ro beside the pair's drain impedance,
ro_pair + (1 + (gm + gmb) ro_pair) Zsource, with Zsource the tail's ro beside R + 1/(gm + gmb). On
the output side the pair's drain counts 1 + k times, because a change of pair2's current crosses
R1 + R2 to pair1, and the mirror returns pair1's drain current to the output. k is the share of
that current that pair1 takes past the two tails, close to 1 (design review E17). On the mirror
side Zs is the mirror's ro. The DC gain is Gm (Rup || Rdown).

Each booster is a folded cascode of its own, and the same expression with R = 0 (Gm = gm of its
input device) and its simple mirror as the lower path gives its closed-form gain. That form reads
booster P 0.9 dB over its ac run, so the gain A that enters the main stage's equations is read
from the booster's own network (section 3.1) at 1 Hz, which lies within 0.1 dB of the run (design
review E16).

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
input noise from the same equations and Zs of section 4 on the output side.

The bias cell feeds the gates of both tails and both folding sources. Its noise on such a line is
common to both sides, so the mirror subtracts most of it. Two parts reach the output. The first is
what the two sides of the nominal stage fail to cancel, which grows with frequency as the mirror's
node and the fold nodes part the two paths. It is read from the small-signal network of section
3.1 with the line's gates driven in place of inp, over the network's gain from inp, at 1 MHz
(`equations::line_transfer`, terms bias_tail and bias_fold). In the check circuit at tt_27 the
fold line's 5.76 nV/rtHz (2 kOhm) reaches the input as 0.077 nV/rtHz, 1.3 % (case
noise-term-kit-bias_fold at 402db43). The second is a budget for the two devices' mismatch,
(sqrt(2) gm vline sigma(dI/I))^2 times the square of the line's referral weight, with
sigma(dI/I) of one device (term bias_mismatch). A nominal .noise run shows only the first part,
which is what its check compares. The line noise is an input of the design (30 nV/rtHz is assumed
until the bias cell is drawn).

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
both ends.

The resistances are the simulated ones of the corner, which are flat in temperature because ngspice
drops the tc1 and tc2 of the res_xhigh_po body in the combined models (doc/tables.md section 6). A
corner with drift 1 restores them: `equations::drift` multiplies the resistance by the body's factor
1 + tc1 (T - tnom) + tc2 (T - tnom)^2, with tc1, tc2 and tnom read from the model card
(continuous/models_resistors.spice) and evaluated with the parameters of the corner's section
(`decks::res_drift`). At tt the card gives tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3/K and the factor is
1.172 at -40 C and 0.862 at 85 C. The heads, whose drift ngspice keeps, are scaled with the body here;
they are 0.2 % of a 0p35 segment. The bias cell is made flat with the drift restored (design review
D1).

Both loops are solved with the mirrors that close them (`bias::core_currents`). The PTAT loop's
pfet mirror hands M3 the current m3 I, where m3 is the mirror's output over its diode's current at
the output's VDS, and M4's drain sits at vdd - VSG - I R1. The VGS/R loop's mirror
hands M6 the current m6 I, where m6 is MP6's fingers over those of MP7's diode times the mirror's
output over its diode's current, and M6's drain sits at VGS6 plus the follower's VGS. The sum takes
each loop's pfet diode through its mirror's output at the sum's node. Against the bias_drift bench at
tt these currents agree within 0.3 % at -40, 27 and 85 C, with and without the drift
(`tests/bias.test`).

Every current of the amplifier is set by the bias cell against a res_xhigh_po. The search moves the
currents at a corner by R(tt, 27 C) / R(corner), +18 % at ff with low resistors (design review V4).
The drawn cell moves them instead by its summed current as simulated, which also falls with
temperature by the card's drift; reports/sizing.md section 8 lists the equation layer's figures on
those currents, without the lines' errors (design review D2).

## 8. Offset

The kit gives each device a threshold shift of sigma = Avt / sqrt(W L) (W and L in um), with Avt
the constant sw_mm_vth0 of the device in the kit's models_global.spice, read at run time. Two
matched devices differ by sqrt(2) sigma, and their current differs by gm times that.

Each term is a sensitivity times the sigma of the step that drives it
(`equations::offset_sensitivity` and `equations::offset_terms`). The pair's threshold difference
appears at the input as it is. A tail current difference refers through R (1 + eta) / 2, as its
noise does. The folding sources' and the mirror's current differences refer through 1/Gm. A
cascode's threshold difference moves its source node, and the resulting current is attenuated by
(1 + A) Zs. A booster's input offset moves the node that it holds by the same voltage, so its
sensitivity is 1 / (Zs Gm), the held node's conductance over Gm (design review V3), with Zs of
section 4 on the output side. The sensitivities are the input-referred shifts of a gate step on one
device of each group, which is what the check of section 9 applies.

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
| ota_core.sp with res_kit.sp and feedback_dc.sp | the main stage of design/readout/paper.tcl with R1 and R2 each two 5p73 segments of 5 um in parallel, gate voltages from `equations::stage_points`, ideal tail and fold lines (lines_ideal.sp), ideal boosters (boost_ideal.sp, E sources of gain 0 or 30), 1 pF, unity feedback at DC only, and a 0 V source in series with one gate of each group and each booster's input | headroom (ota_op.sp), gain (ota_ac.sp), noise device by device (ota_noise.sp), offset (ota_mc.sp, 40 seeds with the kit's mismatch switch on), offset sensitivities (ota_shift.sp, each series source stepped by 1 mV in turn) |
| ota_core.sp with res_ideal.sp and feedback_dc.sp | the same with ideal resistors of the simulated segment value | the resistor noise term (ota_noise_ideal.sp) |
| ota_loop.sp with boost_ideal.sp | the same stage in unity feedback at AC, the loop broken at inn by Middlebrook's double injection (a voltage run and a current run) | GBW and phase margin with ideal boosters of gain 30 |
| ota_loop.sp with boost_kit.sp | the same with the hand sizing's boosters P and N as kit transistors (boost_kit.sp, written by make_boost_kit.tcl beside it), placed at each corner by `equations::placed` | the loop at tt_27, ss_85 and fs_85 |
| ota_shift.sp with boost_kit.sp | the same at tt_27 | offset sensitivities with transistor boosters, each booster's input included |
| ota_noise_kit.sp with boost_kit.sp and lines_noisy.sp | the same at tt_27 with the tail and fold lines behind 2 kOhm each, whose 4kT R is the stage's line noise | the noise of each booster (its ten devices summed in power) and of each line |
| probe_toy.sp | a loop of known gain 1000 / (1 + j w 10 kOhm 1.5 pF), an inverting gain behind 10 kOhm into 1 pF whose input holds 0.5 pF, under the probe of ota_loop.sp | the probe itself, against the hand figure at 1 MHz |
| hd2.sp | a node at 0.6 V with 1 MOhm, 10 fF and the drains of an off nfet (W 50 um) and an off pfet (W 100 um), driven by 150 nA at 1 MHz; transient with a DFT over 10 late periods, and the runs with one drain only | HD2 |
| booster.sp | booster P of design/readout/paper.tcl, placed at tt_27 (input at 0.99 V), its output held at its working voltage through 1e9 H | booster gain |
| ptat.sp | M3 (4 fingers) and M4 (32 fingers) of nfet_01v8_lvt, L 2 um, with a 5 um res_xhigh_po_0p35 and an ideal mirror | PTAT current |
| vgsr.sp | M6 (1 finger, L 2 um) with three 10 um res_xhigh_po_0p35 segments and an ideal mirror | VGS/R current |

## 10. Check figures

The table below gives each check of `tests/equations.test` at 3f460f8, on the tables of `make
tables` built from the table code of 1398fc9, which 3f460f8 keeps, all at tt and 27 C unless
named. Against the run at f2f3576, the kit's threshold term of each group's total width (doc/tables.md
section 3.4, design review T7) moved the bias lines that the check decks take from the equation
layer at ss_85 and fs_85, and with them the probe runs of the loops with transistor boosters; the
earlier sizing's loop at fs_85 left its phase bound (44.09 against 46.61 deg), and is a listed
miss. Against the run at 2733258, the boosters' Thevenin form
at the gate (section 3.1, design review E21) moved the loops with transistor boosters, the
own-network figure of the one-pole row and the fold line's noise share (0.077 to 0.076 nV/rtHz);
the earlier sizing's loops at tt_27 and fs_85 came inside their bounds, and its loop at ss_85
moved further out. Against 402db43, placing the boosters on the output cascodes' gates (design
review E20) had moved only booster P's gain and unity-gain frequency, the loop at fs_85, the
earlier sizing's loops and the cascodes' offset sensitivities with transistor boosters.
Each figure is the equation's against the ngspice run's. The test amplifier is the main stage of
the hand sizing of doc/design.md section 7 with the degeneration of section 9.

| check | equation | ngspice | limit |
|---|---|---|---|
| headroom, VDS - VDSAT of the 12 devices | largest error -1.6 mV (pair2) | | 30 mV |
| DC gain, no boosters | 48.4 dB | 46.8 dB | 3 dB |
| DC gain, boosters of gain 30 | 75.5 dB | 75.3 dB | 3 dB |
| GBW in unity feedback, boosters of gain 30, probe at inn | 36.75 MHz | 37.21 MHz | 5 % |
| GBW, first order Gm / (2 pi Cout) | 46.79 MHz | 37.21 MHz | not a check |
| GBW, the survey's 1 / (2 pi (R1 + R2) C) | 85.77 MHz | 37.21 MHz | must lie outside 10 % |
| phase margin, boosters of gain 30 | 72.29 deg | 72.33 deg | 1.5 deg |
| loop with transistor boosters, tt_27 | 38.60 MHz, 70.98 deg | 39.15 MHz, 70.81 deg | 5 %, 1.5 deg |
| loop with transistor boosters, ss_85 | 31.35 MHz, 70.74 deg | 31.74 MHz, 70.52 deg | 5 %, 1.5 deg |
| loop with transistor boosters, fs_85 | 35.88 MHz, 69.22 deg | 36.43 MHz, 69.26 deg | 5 %, 1.5 deg |
| loop with the earlier sizing's boosters, tt_27 | 42.12 MHz, 52.62 deg | 40.64 MHz, 53.90 deg | 5 %, 1.5 deg |
| loop with the earlier sizing's boosters, ss_85 (listed miss) | 36.03 MHz, 45.22 deg | 34.07 MHz, 49.54 deg | 5 %, 1.5 deg |
| loop with the earlier sizing's boosters, fs_85 (listed miss) | 39.12 MHz, 44.09 deg | 38.15 MHz, 46.61 deg | 5 %, 1.5 deg |
| one-pole boosters, tt_27 | 68.93 deg | 70.81 deg | 3 deg, and under the boosters' own networks (70.98 deg) |
| DC gain of booster P, closed form (simple mirror, no degeneration) | 40.6 dB | 39.7 dB | 3 dB |
| booster P's own network at 1 kHz | 39.8 dB | 39.7 dB | 1 dB |
| unity-gain frequency of booster P, loaded by the cascode's gate | 152.1 MHz | 161.5 MHz | 10 % |
| probe on the loop of known gain, 1 MHz | within 0.1 % of the hand figure | within 0.1 % of the hand figure | 0.1 % of 991.1956 - j 93.4180 |
| supply current of the main stage | 61.0 uA | 61.1 uA | 5 % |
| noise at 1 MHz, transistor terms (kit resistors) | 18.89 nV/rtHz | 18.96 nV/rtHz | 10 % |
| noise at 1 MHz, resistor term (ideal resistors) | 6.34 nV/rtHz | 6.37 nV/rtHz | 10 % |
| noise at 1 MHz, total | 19.92 nV/rtHz | 20.00 nV/rtHz | 10 % |
| noise of pair1 and pair2 over the gain (13.2 % of the total each) | 7.242 nV/rtHz | 7.229, 7.230 nV/rtHz | 10 % |
| noise of fold1 and fold2 (15.1 % each) | 7.736 nV/rtHz | 7.768, 7.764 nV/rtHz | 10 % |
| noise of mirror1 and mirror2 (14.3 % each) | 7.527 nV/rtHz | 7.590, 7.591 nV/rtHz | 10 % |
| noise of booster P, its ten devices, transistor boosters | 1.404 nV/rtHz | 1.443 nV/rtHz | 10 % |
| noise of booster N, its ten devices | 0.458 nV/rtHz | 0.447 nV/rtHz | 10 % |
| noise of the tail line behind 2 kOhm, imbalance | 0.058 nV/rtHz | 0.056 nV/rtHz | 10 % |
| noise of the fold line behind 2 kOhm, imbalance | 0.076 nV/rtHz | 0.074 nV/rtHz | 10 % |
| offset, 3 sigma, 40 samples | 5.03 mV | 4.63 mV | 25 % |
| offset sensitivity of the pair, ideal boosters / transistor boosters (V/V) | 1 / 1 | 0.9998 / 0.9999 | 5 % |
| offset sensitivity of the tail (V/V) | 0.3291 / 0.3291 | 0.3324 / 0.3318 | 5 % |
| offset sensitivity of the folding source (V/V) | 1.356 / 1.356 | 1.355 / 1.354 | 5 % |
| offset sensitivity of the mirror (V/V) | 0.7296 / 0.7296 | 0.7368 / 0.7359 | 5 % |
| offset sensitivity of the output pfet cascode (V/V) | 0.001826 / 0.0005766 | 0.001862 / 0.0005866 | 5 % |
| offset sensitivity of the output nfet cascode (V/V) | 0.0003827 / 0.0003616 | 0.0003793 / 0.0003582 | 5 % |
| offset sensitivity of booster P's input (V/V) | 0.0566 / 0.0566 | 0.05614 / 0.05718 | 5 % |
| offset sensitivity of booster N's input (V/V) | 0.01186 / 0.01186 | 0.01136 / 0.01138 | 5 % |
| HD2, both drains | -58.1 dBc | -59.5 dBc | 3 dB |
| HD2, nfet drain only | -45.3 dBc | -45.0 dBc | 3 dB |
| HD2, pfet drain only | -43.9 dBc | -43.7 dBc | 3 dB |
| HD2, the survey's expression, both drains | -66.6 dBc | -59.5 dBc | must lie outside 3 dB |
| PTAT current at -40, 27 and 85 C | 1.583, 1.862, 2.139 uA | 1.543, 1.830, 2.116 uA | 5 % |
| VGS/R current at -40, 27 and 85 C | 2.354, 2.137, 1.963 uA | 2.354, 2.137, 1.962 uA | 5 % |
| sum at the flat ratio 0.704 | | spread 0.79 % from -40 to 85 C | 2 % |

The offset sensitivities are the equation's terms over the sigma of their steps. The devices
under 5 % of the noise total are not held to a bound. Read against the same noise run at 402db43,
the diode-side cascodes' terms lie far high (pcas1 0.393 against 0.014 nV/rtHz, ncas1 0.119
against 0.006 nV/rtHz), a pessimistic error in terms under 0.1 % of the total. The cause is
not traced yet.

Three planted faults show that the checks catch a missing term (tests/faults/, each applied by a
case of `tests/equations.test` to a copy of tcl/). With the folding sources' noise left out the
fold1 term reads 0 against the run's 7.768 nV/rtHz (fault-fold-noise). With their offset term
left out the fold sensitivity reads 0 against 1.355 V/V (fault-fold-offset). With no capacitance
at the inverting input the loop reads 42.66 MHz against the probe run's 37.21 MHz
(fault-inn-capacitance).

The doublet of section 3.3 is checked against a hand figure (case doublet-hand), and the
whole-band reader against hand-made loops (cases band-one-pole, band-three-poles,
band-resonance, band-peak-both-orders, band-gain-margin-both-orders, band-garbled and
sampled-hand: a single pole, three equal poles with a negative phase margin and a gain margin of
-21.94 dB, a resonance that crosses 1 three times, two resonances and two passes of the phase
through odd multiples of 180 deg in both orders, and refused inputs). A resonance of Q 2000 at
3 GHz read at 10 points a decade shows 1 of its 3 crossings (band-narrow-resonance, a listed
miss): a resonance narrower than the samples' spacing can pass unseen. The pole of booster
P's held node is checked against (gm + gmb) / (2 pi C) of the output pfet cascode with C summed by
hand at f2 (case held-node-hand): both give 159.6 MHz, with C = 207.8 fF, at 402db43. No
simulation of that pole is compared yet.

Three results settle a question that the survey leaves open.

- GBW. The probe run follows the loop on the small-signal network within 1.3 % with ideal
  boosters and with transistor boosters at three corners. The first-order Gm / (2 pi Cout) reads
  26 % high, because the fold and mirror nodes, the boosters and the inverting input all act near
  the unity-gain frequency. The survey's form reads 2.3 times high.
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
