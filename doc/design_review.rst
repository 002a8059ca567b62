Design review table of the column read-out
==========================================

1. Scope
--------

Every finding of a design review of this project has one row below. The rows come from the design
review of the plan (R1 to R9), its review of the first work orders (W1 to W4), its review of the
boosted topology of architecture version 4 (V1 to V5), the second review of the plan (S1, S2), the
review of the first landing and its repair (P1 to P5), the checks of the device tables (T1 to T7),
the checks of the equation layer and the reading of its change (E1 to E9), the checks of the loop
equation (E10 to E13), the term-by-term checks of the equations (E14 to E18), the sizer's first
run (E19), the loop run of the sized schematic (E20), the reading of the sizer's write-back
change (C1 to C4), the whole-band runs of the sized amplifier (E21), the reading of that
change (C5 to C7), the limits reader's refusal of a cut file (C8), the reading of the width-term
change (C9), the bias cell (D1 to D3), the reading of the bias cell's change (C10), the
stability of the bias cell's VGS/R loop (D4), the reading of its change (C11), the documents'
figures of the drawn cells (D5), the reading of both changes (C12), the start-up time
at fs_m40 (D6) and the reading of the three changes (C13). A finding found later gets its row here when it is found.

A row gives the case that fails, concrete to a corner, a node or a figure, its severity, the fix
or the reason for none, and the test or run that covers it. The state says what is answered today
and what is still open, with the key of its row in ``signoff/pending``. Severity is high where the
block or its sign-off would be wrong, medium where a figure or a budget would be misjudged, and low
where only the project's records are affected. A figure in a failing case is the one reported by
the review that found it, unless the row names a run of this project.

2. Findings
-----------

The table below holds every finding in the order of the reviews.

.. list-table:: Findings, their fixes and their covering runs
   :header-rows: 1
   :widths: 4 28 6 26 22 14

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - In unity feedback (out = inn = inp = Vref) the folded cascode with R1 and R2 in the pair's
       DC path does not fit 1.2 V. The nfet lvt VGS is about 0.66 V at ss and fs, -40 C, the pfet
       lvt VSG 0.73 to 0.84 V at sf, -40 C, and the top stack needs about 0.55 V.
     - high
     - The headroom sum is taken first, at all 11 corners, and the run stops with the part and
       corner named where a slack is negative. Split tails keep R1 + R2 between the two sources
       out of the DC path. An nfet pair with Vref = 0.78 V is chosen from the sum. The pair body
       stays on vss, since a body tied to source needs a deep n-well for each device, and the 22
       to 41 mV of body effect is carried in the sum.
     - ``make vgs`` at 6018869, least slack 5 mV (output top, fs_85). ``tests/vgs.test`` cases
       run-just-above (Vref 0.79 V fails at the output top, fs_85) and run-just-below (Vref 0.75 V
       fails at the tail, fs_m40). ``equations::headroom`` against the op run within 1.7 mV for
       every device, and ``tests/equations.test`` cases headroom-inside and headroom-outside (a fold
       node 3 mV past its edge stops with fold1 named). The hand sizing keeps at least 8.2 mV
       past the margin at all 11 corners and both ends of the output range (doc/design.md
       section 7, ``make paper`` at 402db43).
     - Answered for the equation layer. The sizer's stop is open (``sizer:size``).
   * - R2
     - A plain folded cascode with pfets of L >= 0.35 um gives about 49 to 53 dB at 1.2 V, under
       the 60 dB row. Gain estimates from operating-point tables run high (45 dB simulated
       against 65 dB estimated is a known sky130 report).
     - high
     - Both output cascodes are gain-boosted (architecture version 3). The gain is budgeted from an
       AC run, never from the tables. The DC gain equation carries each cascode's gm ro and its
       booster's gain, and is held to an AC run of a test circuit.
     - ``tests/equations.test`` cases dc-gain-plain (50.0 dB against 47.4 dB) and dc-gain-boosted
       (77.1 dB against 75.9 dB with boosters of gain 30). The loop bench at 11 corners is open.
     - Partly answered. The loop bench is open (``cells:readout``, ``readout:spec:dc_gain*``).
   * - R3
     - The tables held tt, ss and ff only. At 2 uA/um, L 0.5 um and 27 C the pfet lvt VSG is
       0.586 V at tt, 0.720 V in the kit's sf section and 0.451 V at fs, against 0.673 V and
       0.500 V at ss and ff, so the worst corner was never seen. The kit's sf section makes the
       nfet fast (VGS 0.542 V against 0.577 V). Resistors move about 15 % with their own corner,
       and ngspice ignores the resistor card's tc1.
     - high
     - Fifteen tables for each device (tt, ss, ff, sf, fs at 1.08, 1.2 and 1.32 V), each from
       its own section. Passives at each sign-off pairing, with the passive files swapped in as
       signoff loads them (ss with res and cap high, ff with low). The simulated resistance,
       flat within 0.03 % from -40 to 85 C, is recorded in doc/tables.md section 6. The bias is
       to be made flat against it.
     - ``make tables`` and ``check-tables``: the senses of sf and fs at every supply.
       ``tests/tables.test`` cases skews-swapped (sf and fs exchanged must fail), passive-ss-hh,
       passive-ff-ll, passive-tt (each within 0.1 % of the kit's own section) and passive-tc1.
     - Answered for the tables. The flat bias is open (``equations:bias``).
   * - R4
     - An ``alter`` of L keeps the model bin chosen at parse time, so gm is off by about 30 % and
       gds by about 40 %. The native device is modelled only for L from 0.5 to 0.908 um and
       needs negative VGS.
     - high
     - One instance for each (L, finger width) in one circuit, with only VGS, VDS, VSB and
       temperature swept. The native grid starts at -0.4 V and ends at 0.9 um, since at 0.908 um
       ngspice finds no bin (its lmax is 9.0799999e-7 m). The lookup refuses a point outside
       the grid.
     - ``tests/tables.test`` bin cases (one row of each device against a fresh single-instance
       deck, gm/id and gm/gds within 2 %) and bin-wrong-length (a wrong length must differ).
       ``tests/lookup.test`` cases of a point just outside each axis.
     - Answered.
   * - R5
     - With no offset evaluator the sizer picked 0.35 um resistors and small pairs, giving a
       3 sigma offset of about 48 to 61 mV against the 6 mV row.
     - high
     - A Pelgrom offset equation with the kit's mismatch coefficients for the pair, resistors,
       folding sources and mirror. The sizer stops when a binding row has no evaluator.
     - ``tests/equations.test`` case offset-3sigma, 4.21 mV against 4.02 mV from a 40-sample
       Monte Carlo with the kit's mismatch switch (tt_27). The offset bench and the sizer's stop on
       a row with no evaluator are open.
     - Partly answered (``prediction:offset``, ``sizer:size``).
   * - R6
     - With the pair W halved, a noise budget dominated by the resistors moves from about 22.5 to
       23.2 nV/rtHz and still passes the 25 nV/rtHz row, so the fault survives. A fault rebuilt
       by the sizer would overwrite its own patch.
     - medium
     - The sizer predicts each fault's figure at every corner, and a predicted survivor is listed
       with its figure. The design is never weakened to catch a fault. A fault's build runs
       ``make netlist layout`` only.
     - The fault tables of reports/sizing.md (``make size`` at f2f3576), with each fault's figure
       at every corner: pair_w_half gives 21.73 nV/rtHz at ss_85 and is predicted to survive,
       degeneration_double gives 19.52 MHz at ss_85, under the 20 MHz row, and is predicted to
       be caught. native_bias_moved (MNAT with four times its fingers) is predicted to lift the
       n-cascode lines by 55.9 to 105.5 mV (reports/sizing.md section 8), and signoff's faults
       check catches it by bias_cascode (55.1 to 106.9 mV against 20 mV). On the sizing of 2733258 degeneration_double gave 29.65 MHz and survived; the
       compensation that holds the loops stable (E21) brought the design's GBW at ss_85 from
       34.2 to 22.3 MHz, and with it the fault under the row. The design was not moved to catch
       it.
       ``tests/sizer.test`` cases plant-faults, plant-odd and report-sections. The comparison
       with signoff's fault results waits for the fault entries.
     - Partly answered. The build of guard_ring_deleted is ``make layout`` and that of
       native_bias_moved ``make netlist``. The entries of the two sizing faults are open
       (``faults:pair_w_half``, ``faults:degeneration_double``).
   * - R7
     - A full grid of 14 variables at 27 corner and temperature points, at 7.3 us a lookup and
       about 19 ms a point, runs for days.
     - medium
     - A counted search (doc/sizer.md section 4): the seed's headroom, rounds of group sweeps and
       a grid of 60 current points at the search corners, the whole check at every corner. The
       equation layer keeps each device's operating point, each stage's points, the booster
       networks and the bias lines' transfers by their inputs, and finds the unity-gain
       frequencies by regula falsi.
     - ``make size`` at 2733258: 698 evaluations in 2 rounds. ``make bench-size`` at 2733258:
       38.1 s on one core, 55 ms an evaluation with the table loads and the report, against the
       goal of 60 s (196.3 s at f3e103e); at ef5acdb 47.7 and 55.6 s in two later runs on a
       slower host, where 2733258 then took 55.4 s. ``tests/sizer.test`` case search-small.
     - Answered for the search. The bias cell is sized after it (doc/sizer.md section 5.1),
       and the search does not see the cell's currents (D2, ``sizer:size``).
   * - R8
     - The integrator had no bench. An nfet reset switch with its channel at Vref (about 0.85 V)
       is 8 to 11 GOhm, so reset never completes.
     - high
     - ``readout_int`` is a signed-off cell of its own with a reset-and-integrate bench. Its switch
       is a pfet or a transmission gate sized by the sizer. No MIM lies in the layout of readout.
     - The integ bench at 11 corners.
     - Open (``cells:readout_int``).
   * - R9
     - The plan counted 6 benches at 11 corners and the offset at one corner. With the offset at
       all 11 corners and the integrator it is about 500 runs.
     - medium
     - A counted budget of about 40 minutes on 2 cores against the specification's 60-minute
       limit (the plan first said 120 minutes, corrected in its version 3).
     - signoff's run count and CI's stage times, printed by ``.ci/run``, in the closing note of
       each landing that adds runs.
     - Answered for each landing. Today signoff runs no simulation, because no bench exists.
   * - W1
     - CI ran the tests and then signoff, which builds nothing. On a clean clone drc read "there
       is no file build/layout/readout_pair.mag" and the verdict was SIGNOFF FAIL.
     - high
     - ``.ci/run`` builds (``make``) before it runs the tests and signoff.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - Answered.
   * - W2
     - The guard-ring check read a GDS that ``make layout`` did not write. The fault's copy kept
       the old GDS with its ring, and the fault survived.
     - high
     - ``make layout`` writes the .mag and the GDS, and the check reads only that GDS.
     - signoff's faults check on guard_ring_deleted ("the command exited with 2 and printed
       'guard ring: FAIL'").
     - Answered.
   * - W3
     - The kit's ss and ff sections load typical passives. A ``res_xhigh_po`` of w 1.41 um and
       l 20 um at 27 C is 29.59 kOhm at ss and at tt, 34.03 kOhm at hh and 25.16 kOhm at ll.
     - high
     - The table deck swaps the passive files into the process section as signoff does.
     - A test that holds the ss resistance to the hh one within 0.1 %.
       ``tests/tables.test`` case passive-ss-hh.
     - Answered.
   * - W4
     - Without the kit's start-up file (an empty HOME) ngspice reads W per finger when nf > 1. An
       ``nfet_01v8_lvt`` of W 10 um and nf 2 at 20 uA, tt, 27 C gives VGS 0.5719 V against
       0.5768 V in hsa mode.
     - medium
     - Every run of the project writes a ``.spiceinit`` with ngbehavior=hsa, ng_nomodcheck and
       num_threads=1 into its run folder, as signoff's runs do.
     - ``tcl/vgs.tcl`` and the second simulation of ``tests/vgs.test`` (case second-sim).
     - Answered for the runs that exist.
   * - V1
     - In .noise on the probe design with out at 0.78 V the input noise is 43.8 nV/rtHz at tt,
       27 C and 50.3 nV/rtHz at sf, 85 C, against the 25 nV/rtHz row. The degenerated Gm (about
       150 uS) is below the folding source's gm (0.43 mS).
     - high
     - Noise is the binding row of the sizing. Gm is raised by lighter degeneration, the output
       branch current is cut to what slew needs, and current sources are lengthened where the
       headroom allows. The sizer counts every device, the boosters and the bias cell.
     - ``tests/equations.test`` cases noise-transistors, noise-resistor and noise-total (18.39
       against 18.46 nV/rtHz). The hand sizing predicts 20.5 nV/rtHz at worst (ss_85) with
       every device, the boosters and the bias lines counted (doc/design.md section 7). The
       noise bench at 11 corners is open.
     - Partly answered (``readout:spec:input_noise*``, ``prediction:noise``).
   * - V2
     - One ``res_xhigh_po_1p41`` of L 2.331 um (about 3.5 kOhm) at tt, 27 C gives 1.50 nV/rtHz in
       .noise, all from its end pieces, against 7.62 nV/rtHz for an ideal 3.5 kOhm. ngspice gives
       the resistor body no thermal noise, so every noise bench reads low.
     - high
     - The noise bench adds 4kT times the body resistance of the degeneration resistors at the
       corner, from a replica of the same kit resistor, in quadrature. The sizer counts it.
     - The bench's printed raw and corrected figures, and a test of the added term against a run
       with ideal resistors of the same value. The resistor tables give the gap for each kit
       width (doc/tables.md section 6; ``tests/tables.test`` case passive-noise). The equation's
       term against ideal resistors: ``tests/equations.test`` case noise-resistor (6.33 against
       6.36 nV/rtHz), and noise-kit-resistor-low (the kit's resistors give 17 % of it).
     - Open for the bench (``readout:spec:input_noise*``). The equation counts the body term.
   * - V3
     - Booster P holds the output-side fold node at 0.97 V while the diode side sits 18.4 mV away
       (tt, 27 C). With no mismatch the offset is +5.7 mV at tt, 27 C and +6.6 mV at ss, -40 C,
       which fails the 6 mV row at zero sigma. A 40-sample Monte Carlo gives a mean of 7.1 mV and
       a sigma of 8.7 mV.
     - high
     - The two fold nodes are held equal, and so are the mirror drains. Booster inputs are sized
       for their mismatch. The offset equation carries the systematic term and each booster's
       offset times its sensitivity.
     - The offset Monte Carlo at 11 corners, and the offset prediction against it. On paper each
       booster takes the diode side's node as its reference, the systematic offset is under
       0.04 mV and the 3 sigma offset at most 4.25 mV (doc/design.md section 7).
     - Partly answered (``readout:spec:offset*``, ``prediction:offset``).
   * - V4
     - The probe loaded the process sections, which hold typical passives. With ss devices and
       high resistors, and the bias moved by 1/R, the UGF is 19.9 MHz at ss, 85 C. With ff
       devices and low resistors the current is 133.6 uA and the folding source has 24 mV of
       VDS - VDSAT.
     - high
     - Every probe, table and sizing uses the sign-off pairing with the bias moved by the
       simulated resistance. GBW is held at 22 MHz or more at ss, 85 C with high resistors, and
       the current under 135 uA at ff, 85 C with low resistors, bias cell counted.
     - The sizer's report for each corner, and signoff's rows at ss_85 and ff_85. On paper every
       current moves with the resistor of the corner: GBW 32.2 MHz at ss_85 and 124.7 uA at
       ff_85 with 15 uA assumed for the bias cell (doc/design.md section 7).
     - Partly answered (``readout:spec:gbw*``, ``readout:spec:supply_current*``).
   * - V5
     - With out above Vref the output pfet cascode leaves saturation. At fs, 85 C and out =
       0.83 V the gain is 59.9 dB with -15 mV of VDS - VDSAT, and at 0.88 V it is 51.8 dB.
     - medium
     - The output range is Vref - 0.3 V to Vref + 50 mV, and the range check covers both ends. The
       column's read port sources current into the read bitline, so that a read moves out down.
     - The loop_low and loop_high benches, and the read bench of column16. On paper the output
       pfet cascode keeps 8.2 mV past the margin at Vref + 50 mV (ff_85), and the gain at
       Vref - 0.3 V is at least 85.7 dB (doc/design.md section 7, ``make paper`` at 402db43).
     - Partly answered (``cells:readout``, ``column16:*``).
   * - S1
     - At power-up from 0 V the self-biased loops of the bias cell can rest with no current in any
       branch. The supply current then reads close to 0 uA, which meets the supply_current row
       (at most 150 uA), and a solved operating point may land on the wanted state and hide
       the dead one.
     - high
     - A start-up circuit that lets go once the loops run, and a gating power-up bench. It ramps
       vdd from 0 V slowly and fast with every node discharged and no nodeset or .ic, at all 11
       corners, and passes only when the bias current and out reach their design values.
     - The powerup benches on the bias cell and on readout. On readout_bias the rows
       powerup_slow and powerup_fast are met at all 11 corners on the schematic: after a 100 us
       and a 100 ns ramp the summed current lies within -0.32 to +2.76 % of the sizer's, worst
       at fs_85, with no nodeset and no .ic (doc/design.md section 8.5, design review D3).
     - Answered for the bias cell on its schematic. Open for readout, whose boosters' loops
       can also hold a wrong state (``cells:readout``).
   * - S2
     - The gain and headroom were checked at out = Vref only, while the integrator's output swings.
       On the planned sizes (``make vgs`` at 6018869) the output bottom keeps 116 mV of slack at
       out = Vref - 0.3 V (0.48 V, ss_85) and the output top 5 mV at out = Vref (fs_85), so a cascode that leaves saturation
       partway through the swing would not be seen. The sign of the charge was not stated.
     - high
     - The charge is taken into inn, so out falls from Vref. The gain of 60 dB and every device's
       VDS - VDSAT >= 50 mV are held at both ends of the output range at all 11 corners. The
       integ bench gets a gating limit on its full-scale error.
     - ``make vgs`` sums the output bottom at Vref - 0.3 V, and ``tests/vgs.test`` case
       run-swing-past (a 0.42 V swing fails at ss_85). Later the loop_low and loop_high benches
       and the integ bench.
     - Partly answered. The benches are open (``cells:readout``, ``cells:readout_int``).
   * - P1
     - The review table stood in ``docs/review.md`` with no severity and no fix column, and the
       cases S1 and S2 were not in ``doc/design_review.rst``.
     - low
     - This table, in ``doc/``, with a row for every finding.
     - ``tests/doc.test``, which reads this file with docutils and fails on any warning.
     - Answered.
   * - P2
     - The source files opened with long summaries of usage and steps, most comments were
       sentences, and ``layout/pair.tcl`` was one procedure of 346 lines, so the patch of
       guard_ring_deleted cut a marked block out of its middle.
     - low
     - One ruled banner a file, usage in the README or a ``--help`` text, label comments.
       ``layout/pair.tcl`` is split into one procedure for each floorplan part, and the guard ring
       is its own procedure, which the regenerated patch removes with its call.
     - ``signoff run signoff/readout.toml`` gives the same drc, lvs, pex, area and fault results
       as before the split, and the written .mag is the same but for its timestamp.
     - Answered.
   * - P3
     - Any failing tcltest case failed CI, so a case found failing could not stay in as a listed
       miss.
     - medium
     - ``tests/all.tcl`` reads the misses rows of ``signoff/pending``. A listed failure is printed
       with its reason and does not fail the run. An unlisted failure, a listed case that passes,
       a row naming no test and a garbled row each fail it.
     - ``tests/runner.test`` on the small suites in ``tests/cases/runner/``.
     - Answered.
   * - P4
     - CI printed no time of its own, so the count of R9 had no figure for each landing.
     - low
     - ``.ci/run`` prints the elapsed seconds of each stage (install, test, build, signoff) and
       the total.
     - The CI log of each landing.
     - Answered.
   * - P5
     - In ``layout/pair.tcl`` the upright resistor orientation keeps the centre line of XR1a at
       least 1.04 um from the n+ diffusion, while half of the 1.27 um resistor implant plus its
       0.525 um spacing gives 1.16 um. Today's sizes draw the resistors turned (``make layout``
       at 278f0cf prints "resistors drawn turned"), so sign-off has never run on the upright branch.
     - medium
     - None yet. The floor is to be settled from the kit's rules, and the upright branch drawn
       and signed off on a test netlist whose resistors make it the smaller orientation.
     - None yet.
     - Open.
   * - T1
     - The table writer first took the magnitude of vth and vdsat for every device, so the
       native's threshold of -0.183 V read +0.183 V at tt_1v2, 27 C, L 0.5 um, VSB 0 and VDS
       0.5 V, while the device carries 12 uA/um at VGS 0. A sizer reading vth would have set the
       native's VGS more than 0.3 V wrong.
     - medium
     - BSIM4 gives vth and vdsat in each device's own senses, and the writer keeps them as
       given (the pfet's read as magnitudes, the native's threshold negative).
     - ``tests/tables.test`` case vth-native, the table's vth against the threshold extrapolated
       from a fresh linear-region sweep of the native (-0.113 V, 70 mV from BSIM4's output).
     - Answered.
   * - T2
     - In weak inversion the model's channel noise is below the shot-noise limit. The
       nfet_01v8_lvt's gamma is 0.23 at tt_1v2, 27 C, L 0.5 um, VSB 0, VDS 0.5 V and VGS 0, where
       2qI over 4kT gm gives about 0.7 at its gm/id of 28.6 (``make tables`` at 08baea5). A noise
       budget built on the table would read low for weakly inverted current sources (V1).
     - medium
     - The tables of ``make tables`` at 5900d73, read at the same length, VSB and VDS, give a
       gamma of 1.35 to 1.40 from VGS 0.10 to 0.20 V (gm/ID 28.3 to 28.6), so the fall under
       n/2 is confined to VGS near 0. The table records the model, and doc/tables.md section 9
       says so. The noise equation gives
       two figures: ``model`` with the table's gamma, which .noise reproduces, and ``floor``
       with the larger of the table's gamma and the smaller of n/2 and 2/3. The sizing holds
       the floor figure to the limit, and the noise bench judges.
     - ``tests/equations.test`` cases noise-transistors (the model figure against .noise) and
       noise-floor-weak (12 pA in 10 um at VGS 0.02 V gets 2/3 in place of the table's 0.48).
     - Answered for the equation. The bench is open (``readout:spec:input_noise*``).
   * - T3
     - ngspice gives NaN for the native's channel noise at L 0.5 um, VDS 0.2 V and VGS from about
       0.84 V at tt_1v2, and leaves it out of the device's total, which then reads low.
     - low
     - The writer leaves such a gamma cell empty, and the reader refuses an interpolation that
       touches an empty cell.
     - ``tests/lookup.test`` case of an empty gamma cell.
     - Answered.
   * - T4
     - The table decks first read the model's own cgg and cdd, which leave out the overlap,
       fringe and gate-edge junction terms. At tt_1v2, L 0.5 um, VDS 0.5 V, VSB 0.2 V and VGS
       0.6 V the nfet's cgg read 2.32e-9 F/m against 2.83e-9 F/m from .ac (-18 %), cdd
       4.6e-12 against 3.7e-10 F/m, and the native's cgg 45 % low, so ft read high.
     - medium
     - cgg and cdd are measured by .ac on the small-signal sub-grid, and ft is taken from the
       total cgg.
     - ``tests/tables.test`` cases cgg-ac, cdd-ac and ft-crossing.
     - Answered.
   * - T5
     - Every table instance was one finger of 10 um, in the kit's widest width bin (wmin 7 um for
       both 1.8 V devices), and a narrower device was read from it scaled by its width. A 4 um
       nfet_01v8_lvt finger carries 14 % less current per um than the 10 um row at tt, 27 C, L
       0.5 um, VGS 0.55 V and VDS 0.6 V. At the bias points of ``tests/tables.test`` (tt_1v2,
       27 C, L 0.5 um) a 1.5 um finger carries 25.2 % less per um (nfet_01v8_lvt), 76.7 % more
       (pfet_01v8_lvt), and a 0.55 um native finger 20.4 % less than the 10 um row (run at
       5d359f0), which is about 8 to 50 mV of VGS where the hand sizing's least slack is 15 mV.
     - high
     - The finger width is an axis of every device table. Each device holds one width in each of
       the kit's width bins from about 1 um up (nfet_01v8_lvt and pfet_01v8_lvt 1.5, 4, 6 and
       10 um, nfet_03v3_nvt 0.55, 0.84, 2 and 10 um). The writer reads the bins from the kit's
       model file and refuses a width on a bin edge, two widths in one bin and a bin left out.
       ``lookup`` and ``equations`` take the finger width beside the length, refuse a width the
       table does not hold and scale only by nf and m. The 10 um rows equal those of the
       one-width tables, so the hand sizing's figures are unchanged (doc/design.md section 7.3).
     - ``tests/tables.test`` cases width-DEVICE-W (each width's row against a fresh run of that
       width, id/w and gm/id within 2 % and cgg/w within 5 %), width-per-um-DEVICE (the narrowest
       width's current per um over the widest's against the runs, and apart from 1), bins-* and
       widths-* (the kit's bins and the writer's refusals) and one-width-rows.
       ``tests/lookup.test`` cases width-* (a width not held, a garbled or missing width list).
     - Answered. Eight fingers are not eight times one finger at every section (T7).
   * - T6
     - ``lookup`` took lengths in metres (0.5e-6) while the design files and the equation layer
       took um, and ``equations::point`` converted each length before the call. A caller that
       passed the design file's 0.5 to ``lookup`` was refused only because no grid length lies
       at 0.5 m, and the refusal named no unit.
     - medium
     - Lengths and widths are in um at every interface: ``lookup``, ``equations``, the design
       files and the reports, as the kit's subcircuits take them. The table files keep metres
       (w[m], l[m]). A length or width under 0.01 um is refused by name as a figure in metres.
     - ``tests/lookup.test`` cases length-in-metres, width-in-metres and length-smallest.
     - Answered.
   * - T7
     - The kit adds to each section's threshold a term in the subcircuit's w, the drawn width of
       all fingers, so nf fingers of one width have a threshold that one finger does not have.
       Eight times the table's row of one finger against a fresh run of eight fingers at L 0.5 um
       (run at 5d359f0) reads -8.27 % (nfet_01v8_lvt) and +6.51 % (pfet_01v8_lvt) for 1.5 um
       fingers at fs_1v2, and exact at tt_1v2. For 0.84 um fingers of nfet_03v3_nvt, whose term
       holds 0.0058/w V at every section, it reads -8.95 % at tt_1v2 and -35.5 % at fs_1v2. By
       the kit's formula the shift is 4.2 mV (nfet_01v8_lvt) and 12.2 mV (pfet_01v8_lvt) for
       eight 1.5 um fingers at fs, 6.0 mV at tt and 21.8 mV at fs for eight 0.84 um native
       fingers, and at most 1.9 mV for the hand sizing's 10 um fingers.
     - high
     - The lookup moves a group's gate voltage by the kit's delvto of its total width against
       that of one finger (``lookup::shift``, ``decks::vth_shift``), read from the subcircuit of
       the model file with the section's parameters; no coefficient is typed in, and a missing
       or garbled one is refused by name. The equation layer reads every point this way, and
       its vgs is the group's own. ``lookup::current`` reads a group's current as the inverse of
       ``lookup::vgs_at``. BSIM4 also reads the threshold in its mobility, so a shift of the
       threshold is not quite one of VGS, and a native term of 20 mV or more still leaves the
       lookup 2.2 to 3.7 % low (doc/tables.md section 3.4). The sizer holds every group that it
       draws against a fresh run at every corner (doc/sizer.md section 5).
     - ``tests/tables.test`` at 3f460f8: fingers-nfet_01v8_lvt-fs -0.16 %, fingers-pfet_01v8_lvt-fs
       -1.83 %, fingers-nfet_03v3_nvt-tt -0.90 %, fingers-pfet_01v8_lvt-16x1.5-sf +1.55 %,
       fingers-nfet_03v3_nvt-4x0.55-ss -1.78 % and fingers-nfet_03v3_nvt-1x0.55-fs -0.000 % pass;
       fingers-nfet_03v3_nvt-fs -2.52 %, -16x0.55-ss -2.16 %, -4x0.55-fs -3.09 % and
       -16x0.55-fs -3.67 % are listed misses; term-* against hand figures of the kit's formula and
       a small model file's refusals; fingers-width-not-held. ``tests/lookup.test`` shift-*,
       scaled-shifted, current-*. The size command's fresh runs (``tests/fresh.test``).
     - Answered for the 1.8 V devices and for the sizer's own groups; open for native groups of
       a term past 20 mV (``misses:tables.test:fingers-nfet_03v3_nvt-*``).
   * - E1
     - The first-order GBW, Gm over the output capacitance, reads 51.33 MHz on the test circuit of
       the hand sizing's main stage (tt_27), where the AC run gives 38.40 MHz. The mirror's gate
       node (two devices of 40 um by 2 um) puts a pole near 35 MHz, and half of the signal passes
       through it.
     - medium
     - The loop equation takes the fold nodes' poles and the mirror's pole-zero doublet, and GBW
       is the frequency where that loop gain is one.
     - ``tests/equations.test`` case gbw (36.81 against 38.40 MHz).
     - Answered.
   * - E2
     - The survey's unity-gain frequency 1 / (2 pi (R1 + R2) Cc) reads 84.50 MHz on the same
       circuit, 2.2 times the AC run, because the mirror returns both sides' current (Gm = 2 /
       (R (1 + eta) + 2/gm)) and R1 + R2 does not dominate 2/gm here.
     - medium
     - The survey's form is reported beside the project's and never used.
     - ``tests/equations.test`` case gbw-survey (must lie more than 10 % off).
     - Answered.
   * - E3
     - With the pair's body on vss, a noise voltage in R1 + R2 refers to the input as vR (1 + eta),
       so the resistor's term is 4kT R (1 + eta)^2, 35 % more power than the survey's 4kT R at
       eta = 0.16 (tt_27).
     - medium
     - The noise equation carries (1 + eta)^2.
     - ``tests/equations.test`` case noise-resistor (6.33 against 6.36 nV/rtHz with ideal
       resistors).
     - Answered.
   * - E4
     - The weak-inversion closed form of the PTAT current, UT ln(A4/A3) / R, gives 1.467 uA at
       tt, 27 C where the loop carries 1.830 uA (20 to 28 % low from -40 to 85 C). The loop
       voltage is 14 to 16 mV above UT ln(A4/A3), and the closed form leaves out M4's drain and
       body bias.
     - medium
     - The bias equation solves the loop with the tables' VGS of both devices at their current
       and body bias, and reports the closed form only beside it.
     - ``tests/equations.test`` cases bias-ptat at -40, 27 and 85 C (within 2.6 %) and bias-flat
       (the sum at the equation's ratio varies by 0.79 % in the runs).
     - Answered.
   * - E5
     - The tables ended at VSB 0.4 V and their small-signal sub-grid at VDS 0.2 V. Booster P's
       nfet input pair, with its gate on the fold node at 0.98 V, has its source 0.40 to 0.48 V
       above vss, and the tails at -40 C and the boosters' diode-side cascodes sit at 0.11 to
       0.19 V, so the equations refused the hand sizing at most corners.
     - medium
     - VSB reaches 0.6 V and the sub-grid starts at VDS 0.1 V (doc/tables.md section 3). The table
       build on 2 cores grows from 94.2 s to 168.7 s (``make bench-tables`` at 5900d73), under
       the budget of 3 minutes.
     - ``make tables`` and ``check-tables``; ``tclsh tcl/sizer.tcl paper`` at all 11 corners.
     - Answered.
   * - E6
     - The survey's HD2 expression (its eqs. 7 and 8) gives -66.6 dBc for the node of hd2.sp, where
       the transient gives -59.5 dBc. At w R c0 near 1 the survey's form falls four times faster
       with frequency than the Volterra result derived here.
     - low
     - The project's expression is used (-58.1 dBc), and the survey's is reported beside it.
     - ``tests/equations.test`` cases hd2-both, hd2-nfet, hd2-pfet and hd2-survey.
     - Answered.
   * - E7
     - The loop equation has no pole of the boosters' own loops. On paper the phase margin is
       64.8 deg at worst (fs_85), 4.8 deg above the row, and the test circuit's ideal boosters
       give 61.4 deg against the equation's 65.2 deg.
     - medium
     - The loop is solved on the stage's small-signal network, each booster entering as its own
       network loaded by the cascode's gate, and broken at inn by double injection as the loop
       bench will (doc/equations.md section 3). The rest of the 3.8 deg was the boosters'
       reference on the diode side, the pair's drain transcapacitance, the cascode's
       source-side capacitance and the inverting input (doc/equations.md section 3.4). On the
       new equation the earlier hand sizing reads 41.9 deg at ff_85, so the hand sizing was
       moved (doc/design.md section 7) and reads 67.2 deg at its worst corner (ff_85).
     - ``tests/equations.test`` at 1398fc9: loop-tt_27, loop-ss_85 and loop-fs_85 with transistor
       boosters (71.16 against 71.18 deg, 70.82 against 70.99 deg and 69.15 against 69.39 deg,
       unity-gain frequency within 1.3 %), phase-margin and gbw with ideal boosters (72.57
       against 72.62 deg, 36.88 against 37.33 MHz), booster-unbounded, booster-unity,
       booster-one-pole, doublet-hand and booster-rule-edges (dropped with that rule, E21), and
       held-node-hand at 41ff964.
       ``make paper`` at 1398fc9.
     - Answered for the equation layer. The loop bench on the drawn amplifier is open
       (``cells:readout``, ``readout:spec:phase_margin*``). The earlier sizing's loop is E13.
   * - E8
     - The reading of the change before landing found the bias-line noise share taken with one
       device's current mismatch, where the output sees the difference of two devices, sqrt(2)
       times as large, and a booster N on a stage without an nfet cascode referred through an
       impedance of 1 ohm.
     - low
     - The share takes sqrt(2) sigma(dI/I), and booster N without the cascode it drives is
       refused. The hand sizing's figures are unchanged at their printed precision (``tclsh
       tcl/sizer.tcl paper`` at e0d686e against f89b1e8).
     - ``tests/equations.test`` case noise-booster-n-alone.
     - Answered.
   * - E9
     - A booster connected with the wrong sign still holds its node in an operating point, because
       the solver finds the balance whether or not it is stable. Seen on the test circuit's ideal
       boosters while the decks were written: the wrong sign showed only as a phase of 180 deg at
       DC in the AC run.
     - medium
     - None yet. The loop bench on the drawn amplifier must judge the gain's phase at DC as well
       as its size, and the powerup bench must show the wanted state.
     - ``tests/equations.test`` case dc-gain-boost-factor holds that the boosters raise the gain
       by at least 20 dB in the run. No case with a wrong sign is written yet.
     - Open (``cells:readout``).
   * - E10
     - The device tables held cgg and cdd only, so every node's capacitance was built from totals.
       Driven from its source, the diode-side pfet cascode of the check circuit presents css = 29.7
       fF against its cgg of 69.6 fF, and the pair's gate drives its drain through cdg = -130.0 fF
       against its cgg of 382.9 fF (tt_27, case capacitance-parts of ``tests/equations.test`` at
       ab5f03c). Neither is in cgg or cdd.
     - medium
     - The device tables carry the nine capacitances dQx/dVy over gate, drain and source with
       the bulk as reference, from the gate-driven .ac run and one run with the drain and the
       source driven together at two frequencies (doc/tables.md section 3.2). The loop network
       stamps all nine for every device.
     - ``tests/tables.test`` cases matrix-nfet_01v8_lvt, matrix-pfet_01v8_lvt and
       matrix-nfet_03v3_nvt (the nine entries against a fresh .ac run with one terminal driven
       at a time, within 2 %), ``tests/lookup.test`` cases load-negative-capacitance and
       load-empty-css, ``tests/equations.test`` case capacitance-parts.
     - Answered.
   * - E11
     - A booster taken as one pole through its own unity-gain frequency reads its gain low at the
       loop's frequencies, because its fold node and mirror pull its unity-gain frequency under its
       gain-bandwidth. At 38.7 MHz, the loop's unity-gain frequency of the transistor check circuit
       at tt_27, booster P's own network gives 5.64 at -107 deg and the one-pole form 3.93 at -88
       deg (case booster-gain-at-loop at ab5f03c). On the same circuit the one-pole form reads 69.44
       deg against 71.16 deg on the boosters' networks and 71.18 deg from the probe run (case
       booster-one-pole at 1398fc9).
     - medium
     - The loop takes each booster's own network. The one-pole form stays an accepted input
       for studies only, and the doublet figure, which is taken from fu and A0 alone, is an
       estimate (doc/equations.md section 3.3).
     - ``tests/equations.test`` at 1398fc9: booster-one-pole, and booster-unity (booster P
       loaded by the cascode's gate, 156.9 MHz against 166.7 MHz from the ac run); at ab5f03c
       booster-gain-at-loop.
     - Answered.
   * - E12
     - The GBW left out the inverting input. In unity feedback out drives pair2's gate, but the
       equation's output node held only the load, the cascodes' cdd and the junctions, and the
       check deck grounded inn at AC through 1 F, so its reference left the same capacitance out.
       A double-injection run of the unity-feedback loop gave 33.84 MHz on the test amplifier of
       the time against 36.81 MHz from the equation and 38.40 MHz from the check deck.
     - medium
     - The equation closes the loop at AC and breaks it at inn by Middlebrook's double
       injection, and so does the check circuit (ota_loop.sp). The probe is checked on its own
       on a loop of known gain with a loaded input (probe_toy.sp).
     - ``tests/equations.test`` at 1398fc9: gbw (36.88 against 37.33 MHz), probe-toy-run and
       probe-toy-equation (within 0.1 % of the hand figure at 1 MHz), probe-toy-input (the
       input's 0.5 pF left out moves the toy loop by more than 10 % at 10 MHz). At 402db43 the
       case fault-inn-capacitance applies tests/faults/inn_capacitance.patch, which takes the
       inverting input's capacitance out of a copy of the equations, and the loop then reads
       42.66 MHz against the probe run's 37.21 MHz.
     - Answered.
   * - E13
     - With the earlier hand sizing's boosters (paper_early.tcl), whose unity-gain frequencies
       lie near the loop's, the loop equation misses the check circuit: 52.18 against 53.90 deg
       at tt_27, 48.23 against 49.97 deg at ss_85, and 35.81 against 38.32 MHz (-6.5 %) at
       fs_85. Near 50 deg of phase margin the equation's error grows past its bounds.
     - medium
     - None yet. The hand sizing held its boosters above 3 times the loop's unity-gain
       frequency, where the equation stayed within 0.3 deg and 1.3 % of the check circuit. That
       rule is dropped (E21); the sized design's booster N now crosses 1 in its local loop at 1.1
       to 1.3 times the loop's unity-gain frequency, and its loop stays within 0.65 deg and 0.5 %
       of the probe runs at tt_27, ss_85 and ff_85 (``tests/readout_ota.test`` at f2f3576).
     - ``tests/equations.test`` at 1398fc9: loop-early-tt_27, loop-early-ss_85 and
       loop-early-fs_85, listed misses. At 2733258 (E20) they read 52.20 and 48.24 deg and
       35.91 MHz (-6.3 %). With the boosters' Thevenin form (E21, ``.ci/run`` on a clean clone
       of f2f3576) tt_27 reads 42.12 MHz (+3.6 %) and 52.62 deg against 53.90 deg and fs_85
       39.10 MHz (+2.0 %) and 44.10 deg against 45.49 deg, both inside the bounds, and ss_85
       36.03 MHz (+5.8 %) and 45.23 deg against 49.97 deg, further out. With the kit's width
       term (T7, ``tests/equations.test`` at 3f460f8) the check deck's bias lines are the
       groups' own gate voltages, and its probe run moved: fs_85 reads 44.09 against 46.61 deg
       (now past the 1.5 deg bound) and ss_85 45.22 against 49.54 deg.
     - Open for ss_85 and fs_85 (``misses:equations.test:loop-early-ss_85`` and
       ``loop-early-fs_85``).
   * - E14
     - The offset check compared only the 3 sigma sum with the 40-sample Monte Carlo, within 25 %.
       With the folding sources' term removed the equation gave 3.18 mV against 4.02 mV (-21 %)
       and passed, with the mirror's term doubled it gave +22 % and passed, and the booster terms
       were never exercised.
     - medium
     - Each term is a sensitivity times the sigma of its step (``equations::offset_sensitivity``).
       ota_shift.sp steps one gate of each group (pair, tail, folding source, mirror, each output
       cascode, each booster's input) by 1 mV in unity feedback at DC, once with ideal boosters
       and once with transistor boosters, and each term over its step's sigma must lie within 5 %
       of the run's output shift. The Monte Carlo comparison stays.
     - ``tests/equations.test`` at 402db43: offset-term-* and offset-term-kit-* (16 cases, the
       largest error +4.4 %, booster N's input), and fault-fold-offset, which applies
       tests/faults/fold_offset.patch and finds 0 against the run's 1.355 V/V.
     - Answered.
   * - E15
     - The noise check compared only the sum, with a 10 % bar. One folding source dropped gave
       -9.3 %, one mirror device -7.0 %, one folding source doubled in power +8.5 %, all passing,
       and the booster and bias-line terms were never exercised (noiseless ideal boosters, ideal
       lines).
     - medium
     - Every device above 5 % of the total (the pair, the folding sources and the mirror, 13 to
       15 % each) is compared with its own onoise over the gain within 10 %, and a case fails
       when another device crosses 5 %. ota_noise_kit.sp runs the transistor boosters with the
       tail and fold lines behind 2 kOhm and compares each booster's term and each line's. The
       nominal run showed a line term that the equation did not have, the stage's own imbalance
       between its two sides, which is now read from the small-signal network (doc/equations.md
       section 5). The mismatch share stays as a budget that a nominal run cannot show.
     - ``tests/equations.test`` at 402db43: noise-term-pair1 to noise-term-mirror2 (largest error
       -0.8 %), noise-terms-above-5, noise-term-kit-boost_p (1.403 against 1.443 nV/rtHz),
       noise-term-kit-boost_n, noise-term-kit-bias_tail and noise-term-kit-bias_fold (0.077
       against 0.074 nV/rtHz), and fault-fold-noise, which applies tests/faults/fold_noise.patch
       and finds 0 against the run's 7.768 nV/rtHz.
     - Answered.
   * - E16
     - The closed form of ``equations::dc_gain`` reads booster P of the hand sizing at 40.7 dB
       against 39.7 dB from its ac run (tt_27). The cascode offset and noise terms carry 1 + A, so
       with transistor boosters the output pfet cascode's offset term read 12 % under its step run.
     - low
     - The gain A of a booster is read from its own network at 1 Hz (39.8 dB), in the main stage's
       gain, noise and offset terms and in the loop. The closed form stays as the booster's gain
       check. What it leaves out is not traced yet.
     - ``tests/equations.test`` at 402db43: booster-network-dc (39.8 against 39.7 dB),
       dc-gain-booster (closed form, 40.7 against 39.7 dB), offset-term-kit-pcas (0.0005728
       against 0.0005866 V/V) and offset-term-kit-ncas.
     - Answered for the terms that use A. The closed form's 0.9 dB is open.
   * - E17
     - The output side's fold impedance took the pair's drain impedance once. A change of pair2's
       drain current crosses R1 + R2 to pair1, and the mirror returns pair1's drain current to the
       output, so it counts close to twice. Booster P's offset sensitivity read 8.8 % under its
       step run (0.0522 against 0.0572 V/V), and the boosted DC gain 1.0 dB over it (76.1
       against 75.1 dB).
     - medium
     - On the output side the pair's drain counts 1 + k times, k the share of its current that
       pair1 takes (doc/equations.md section 4). It enters the gain, the cascode and booster
       offset terms and the booster noise term.
     - ``tests/equations.test`` at 402db43: offset-term-boost_p (0.0566 against 0.05614 V/V),
       offset-term-pcas, dc-gain-boosted (75.5 against 75.3 dB), noise-term-kit-boost_p.
     - Answered.
   * - E18
     - The diode-side cascodes' noise terms read far over their own onoise in the check circuit at
       tt_27: pcas1 0.393 against 0.014 nV/rtHz and ncas1 0.119 against 0.006 nV/rtHz (the noise
       run of ``tests/equations.test`` at 402db43 against ``equations::noise_terms``).
     - low
     - None yet. Both terms lie under 0.1 % of the total, on the pessimistic side, and the
       devices above 5 % are compared one by one (E15). The cause is not traced.
     - ``tests/equations.test`` case noise-terms-above-5 holds that no other device crosses 5 %.
     - Open, named in doc/equations.md section 10.
   * - E19
     - At 1.08 V the sizer's design does not fit the top of the output range: with the fold node
       moved down with vdd, the output pfet cascode has 40 mV of VDS at out = Vref + 50 mV, outside
       the tables, at every corner (reports/sizing.md section 5, ``make size`` at f3e103e).
     - low
     - None. The 1.08 V figures gate nothing in the specification, which binds at 1.2 V. The
       report names the device at each corner.
     - reports/sizing.md section 5.
     - Open, reported only.
   * - E20
     - The boosters' outputs were placed on the diode side's cascode gates, while each drives the
       output side's cascode, whose VDS differs (0.21 V against about 0.46 V for the pfet
       cascode). In the sized schematic's loop run (``tests/readout_ota.test`` on the sizes of
       029e8b8) gp sat at 0.515 V against 0.533 V placed at tt_27, 0.540 against 0.560 V at
       ss_85 and 0.703 against 0.728 V at ff_85, so each booster's output headroom was figured
       about 20 mV off.
     - medium
     - ``equations::placed`` puts each booster's output on the gate of the output cascode that it
       drives, from that cascode's own point at out = Vref (0.515, 0.541 and 0.708 V for gp, the
       equation layer of 2733258 on the sizes of 029e8b8). The sizer's design moved with it
       (doc/sizer.md section 6).
     - ``tests/readout_ota.test`` (the sized schematic's loop, fold and mirror nodes at tt_27,
       ss_85 and ff_85), ``tests/equations.test`` whole.
     - Answered.
   * - C1
     - The project read SPICE netlists in three places: ``read_netlist`` of tcl/netlist.tcl (layout
       and vgs.tcl), ``xschem::spice_devices`` (the sizer's read-back) and a reader of its own in
       tests/draw.test, each joining continuation lines and splitting words in its own way. A
       quoted expression split one of them into a wrong model name while it was written.
     - low
     - One reader, ``read_subckts`` of tcl/netlist.tcl, with ``read_netlist`` built on it; the
       sizer, the layout, vgs.tcl and the tests use it, and it refuses a device without a model, a
       device outside a subcircuit and an unclosed subcircuit.
     - ``tests/sizer.test`` cases netlist-subckts, netlist-merged, netlist-outside and
       netlist-unclosed, ``tests/vgs.test`` cases garbled-netlist and garbled-netlist-line,
       ``tests/draw.test`` whole, ``make layout`` and signoff's lvs of readout_pair.
     - Answered.
   * - C2
     - The integrating capacitor was sized by the command line after ``readout::size`` returned, so
       the sizing procedure's design lacked its plate and a seed without a full-scale charge was
       refused only there.
     - low
     - ``readout::size`` sizes the plate and refuses a seed without its charge. The report and the
       schematics that ``make size`` writes stayed the same.
     - ``tests/sizer.test`` cases size-no-charge and report-sections, and signoff's
       ``[[rebuilt]]`` entries.
     - Answered.
   * - C3
     - The three netlists of tests/cases/sizer opened without the ruled banner of the house style.
     - low
     - Each opens with its title line and banner.
     - Reading of the files.
     - Answered.
   * - C4
     - With four 5p73 segments a side in one stack beside the row, readout_pair measures
       78.330 x 12.500 um, about 6 to 1, and 1001.9 um2 (signoff in ``.ci/run`` on a clean clone of
       029e8b8), where the four series segments before gave 16.810 x 14.860 um.
     - low
     - None yet. A stack of two rows would be squarer; the floorplan of the whole readout decides.
     - signoff's area figure of readout_pair.
     - Open (``layout:readout``).
   * - E21
     - The sizing of b5cb59c oscillated in unity feedback with ideal bias lines. After a 10 mV step
       the output's peak-to-peak from 320 ns to 1.2 us was 22.4 mV at tt_27, 49.4 at tt_85, 46.3
       at ss_85, 48.6 at ff_85, 41.4 at sf_85 and 43.8 at fs_85; tt_m40, ss_m40, ff_m40 and fs_m40
       settled (0.28 mV at fs_m40), and at sf_m40 the output sat flat at 31 mV, another state.
       The loop-gain test read the first crossing only (43.0 MHz, 69.0 deg at tt_27) and passed.
       Over the whole band the probe runs gave a gain margin of 2.3, 2.6 and 2.4 dB at tt_27,
       ss_85 and ff_85, the loop gain rising again to -2.2 to -2.3 dB near 100 to 125 MHz. The
       cause is the boosters' own loops: broken between each booster's output and the gate that it
       drives, with the main loop closed, booster P's local loop crossed 1 at 95 to 124 MHz with
       5.4 to 6.1 deg of phase margin and booster N's at 128 to 166 MHz with -6.4 to -0.7 deg. The
       old booster rule (unity-gain frequency between 3 times the loop's and the held node's pole)
       held at every corner with booster P at 0.8 times the pole, where the pole's lag and the
       booster's own fold and mirror poles leave nothing. The boosters' reference on the diode side
       (E20), whose node carries the opposite signal, feeds the peak but does not make it: with
       both references held at AC ground the equation of f2f3576 gives 2.5 to 3.8 dB of gain
       margin and local margins of -4.0 to 8.7 deg at tt_27, ss_85 and ff_85, against 0.1 to 1.6
       dB and -7.3 to 4.0 deg as drawn (a one-off script of this change's work, which overrides
       ``equations::network_rows`` and is not kept). No simulation with the references held at DC
       was made.
     - high
     - The equation layer enters each booster by its Thevenin form at the gate, so that the
       gate's cgd to out and cgs to the held node load it as in the circuit (the earlier 1 kS
       source read the gain margin 2.6 to 4.1 dB high, doc/equations.md section 3.1), and reads the main loop and each local loop
       over the whole band (``equations::band``, ``equations::stability``, doc/equations.md
       section 3.3). The sizer holds one crossing of the main loop, 10 dB of gain margin and 60
       deg in each local loop, each with 10 % of margin, and drops the old rule (doc/sizer.md
       section 3). Compensation capacitors, cap_mim_m3_1 plates that the sizer sizes and writes:
       CCO on out (16 x 16 um), CCP on gp (24 x 24 um) and CCN on gn (12 x 12 um). The design
       (``make size`` at f2f3576) moved to 108.0 uA at tt_27; its main loop crosses 1 once with 18.5 to 19.7 dB of gain
       margin and its local loops keep 83 to 85 deg (booster P) and 68 to 72 deg (booster N) in
       the equation (reports/sizing.md). Booster P's local loop now crosses 1 under the main
       loop's unity-gain frequency, and its doublet (8 to 17 MHz) leaves a slow settling part that
       no bench judges yet. The sizing of 3f460f8 (T7) keeps one crossing with 19.5 to 20.6 dB of
       gain margin and local loops of 84.5 to 85.9 deg (P) and 73.7 to 77.1 deg (N), with booster
       P's doublet at 5 to 12 MHz.
     - ``tests/readout_ota.test``: step-NAME at all 11 corners, band-NAME and local-BOOSTER-NAME at
       tt_27, ss_85 and ff_85 against probe runs from 1 kHz to 10 GHz, fault-local-loop
       (tests/faults/local_loop_dropped.patch); ``tests/equations.test`` cases band-one-pole,
       band-three-poles, band-resonance, band-peak-both-orders, band-gain-margin-both-orders,
       band-garbled and sampled-hand, and band-narrow-resonance, a listed miss (a resonance
       narrower than the samples' spacing passes unseen);
       ``tests/sizer.test`` cases crossings-short, gain-margin-edges and local-pm-edges. The
       figures before the change are those tests run on the sizes of b5cb59c with the equation
       layer of this change.
     - Answered for the core with ideal bias lines. The settling of booster P's doublet is open
       (``benches:step``); the top cell with its bias cell is open (``cells:readout``).
   * - C5
     - xschem's exit status after a symbol that it cannot find follows what it read last: on
       readout_ota.sch alone in a folder it exits with 1 for the drawing of b5cb59c and with 0 for
       the drawing with the compensation capacitors at its end, while both netlists carry three
       IS MISSING markers. ``xschem::netlist`` judged by the exit status alone, so a netlist
       with missing cells could pass.
     - medium
     - ``xschem::netlist`` refuses a netlist that carries the marker, whatever the exit status;
       tests/draw.test reads the markers, not the status.
     - ``tests/xschem.test`` case netlist-missing-symbol, ``tests/draw.test`` case
       netlist-no-library-path.
     - Answered.
   * - C6
     - The reading of the change (``git diff b5cb59c`` of tcl/equations.tcl, tcl/readout.tcl,
       tcl/sizer.tcl, tcl/xschem.tcl and tests/readout_ota.test) found the cap_mim_m3_1 plate's
       conversion to F written three times (main stage, boosters, report), the copy-and-patch
       of a deliberate test bug written a second time in tests/readout_ota.test, the golden
       section of the band's peak solving two points a step where one is new, and the loop-file
       reader and the probed netlist of tests/readout_ota.test without a case of garbled input.
     - low
     - One ``equations::plate``; one ``planted_copy`` in tests/planted.tcl, which both tests
       source; the golden section keeps one of its two points; cases for the readers.
     - ``tests/readout_ota.test`` cases loop-columns-read, loop-columns-garbled and
       probed-no-boosters, fault-local-loop; ``tests/equations.test`` cases band-one-pole to
       sampled-hand and fault-fold-noise, fault-fold-offset and fault-inn-capacitance;
       ``tests/sizer.test`` case report-sections; ``make size`` into a fresh folder gave the
       same sizes and report as before the mends.
     - Answered.
   * - C7
     - The sizer takes 175.9 s on one core (``make bench-size`` at f2f3576; 2084 evaluations,
       84 ms each), against the goal of architecture section 8, under 60 s. The whole band of
       three loops takes about half of it (70.5 of 134 s in a timed run of ``readout::size`` at
       f2f3576, each call about 140 ms), and the three compensation groups tripled the
       evaluations (698 at ef5acdb).
     - low
     - None yet. The band's sampling (8 points a decade from 100 kHz) and the groups' grids are
       the levers; a coarser band would miss more of what band-narrow-resonance shows.
     - ``make bench-size``; doc/sizer.md section 6. At b541a5d, on the design of 3f460f8, whose
       width term (T7) sent the search down a longer path: 5236 evaluations, 459.5 s on one core
       with the schematics and the fresh runs (one corner's deck, timed alone with GNU time at b541a5d, runs in 0.21 s), 1044 MB of peak memory.
     - Open, reported only.
   * - C8
     - The limits reader read its file with patterns a key at a time. A copy of the locked
       limits file cut inside the slew row's ``unit = "V/`` was refused as "binding row slew has
       no evaluator", since the row's ``stretch = true`` after the cut was lost, and a copy cut
       inside ``min = 10`` was read as ``min = 1``.
     - medium
     - ``equations::limits_text`` checks every line before either reader sees it (a string closed
       on its line, a complete number, boolean or array, the last line ending with its newline)
       and refuses with the line and the key named: "unterminated string in the value of unit",
       "the file ends inside line 146, the value of min is cut".
     - ``tests/sizer.test`` at 3f460f8: spec-locked, spec-cut-string, spec-cut-value,
       spec-cut-corners, spec-cut-comment, spec-garbled-* (ten values), spec-comment-after.
       tcl/vgs.tcl keeps its own corner reader, which does not check its lines.
     - Answered for the sizer and the equation layer; tcl/vgs.tcl's reader is not changed.
   * - C9
     - A reading of the width-term change (the diffs of tcl/decks.tcl, tcl/lookup.tcl,
       tcl/equations.tcl, tcl/fresh.tcl, tcl/sizer.tcl and tests/all.tcl against b5cb59c) found
       the three worst-error pickers of tcl/fresh.tcl written three times over, the device point
       taking the threshold term off the gate voltage itself where ``lookup::vgs_at`` given nf
       does it, two variables set and never read, and the canned ngspice outputs of
       tests/fresh.test kept as .log files, a suffix that the project's ignore list keeps out
       of git.
     - low
     - One ``fresh::keep_worse`` serves the three pickers; ``equations::point`` passes nf to
       ``lookup::vgs_at``; the two variables are gone; the canned outputs are
       ``tests/cases/fresh/*.out``. ``fresh::read_log`` keeps its own check of Error lines and of
       the closing line, which ``tables::ngspice`` also makes, so that a log read alone is
       refused as well.
     - ``tests/fresh.test`` and ``tests/lookup.test``; ``.ci/run`` on a clean clone, whose
       [[rebuilt]] check holds the report unchanged.
     - Answered.
   * - D1
     - ngspice drops the tc1 and tc2 of the res_xhigh_po body in the kit's combined models,
       whose body is a voltage-dependent resistor. A bias cell made flat against the simulated
       resistance would drift in silicon by the card's drift. The card, read from
       continuous/models_resistors.spice with the section's parameters, gives
       tc1 = -1.47e-3 - 5e-7 x rs, which is -2.47e-3/K at tt (rs 2000 Ohm/sq) and -2.62e-3/K at
       ss with high resistors (rs 2300), with tc2 = 2.7e-6/K^2 and tnom 25 C, so the body is
       1.172 times its 25 C value at -40 C and 0.862 times at 85 C, a spread of 36 %. The kit's
       other model set (libs.tech/ngspice) keeps tc1 = -1.47e-3/K with no sheet term, a spread
       of 19 %.
     - high
     - The bias cell is made flat with the card's drift restored (``equations::drift``,
       ``decks::res_drift``), and its bench bias_drift restores the drift on the bench side: each
       res_xhigh_po of the cell is drawn with the length whose body is the card's factor at the
       run's temperature (``decks::body_length``). The row judges that figure, and the figure
       without the drift is printed beside it. As ngspice simulates the cell, its summed current
       then falls with temperature by the card's drift, and the amplifier is sized on that
       current at every corner (``bias::scale``).
     - ``tests/drift.test`` (the card's tc1 at tt and at ss with high resistors, the factor at
       -40 and 85 C against hand figures, a plain ngspice resistor carrying the card's terms,
       ``decks::body_length`` against one op run). ``tests/bias.test``: the equation's summed
       current against the bias_drift bench at tt, -40, 27 and 85 C, with and without the
       drift. The bias_drift row of signoff at 11 corners (doc/design.md section 8).
     - Answered for the bias cell. The amplifier's rows in signoff see the current as simulated
       (D2).
   * - D2
     - The search moves every current of the amplifier with the bias resistor's corner and takes
       15 uA for the bias cell. The drawn cell, flat with the resistor's drift, draws 22.05 uA at
       tt_27 and moves the currents by its summed current as ngspice simulates it, 1.32 times
       the tt_27 value at ff_m40 and 0.74 times at sf_85. On those currents the design of
       3f460f8 draws 149.3 uA at ff_m40 (the search's bound 135 uA, the specification's 150 uA)
       and 141.4 uA at fs_m40, and gives 22.71 nV/rtHz at ss_85 and 22.58 at sf_85 (the search's
       bound 22.5) and an offset of 5.49 mV at ss_m40 (5.4).
     - high
     - None yet. Two searches with a cell in the loop found no design that holds the search's
       10 % margins in 4 rounds: one that drew the cell after each round (1901 s on one core)
       and one that also moved the currents by the cell's summed current. The choice is open
       between the PTAT weight (flat in silicon or flat as simulated), a cheaper cell, and the
       amplifier's currents. The sizer sizes the cell for the design that the search finds, and
       reports/sizing.md section 8 lists the design's figures with it.
     - reports/sizing.md section 8 (``make size``).
     - Open (``sizer:size``).
   * - D3
     - From a supply ramp of 100 us or 100 ns with every node at 0 V, a first drawing of the
       cell (native follower M7, no plate on M6's drain) never settled at tt_27: its VGS/R loop
       rang with M6's drain swinging between -80 and +280 mV, and the summed current read
       0.24 uA after the fast ramp and wandered between 0.45 and 0.8 uA after the slow one,
       against 0.94 uA. An operating-point run landed on the wanted state, as S1 warned. An lvt
       follower alone rang as well.
     - high
     - The plate CC6 (cap_mim_m3_1, 32 x 32 um, about 2 pF) from M6's drain to vss gives the
       loop its dominant pole; 0.3, 0.6 and 1 pF still rang in one-off runs at tt_27, 2 pF
       settled. M7 is an lvt follower, which conducts no current at VGS 0.
     - The powerup rows powerup_slow and powerup_fast at all 11 corners on the schematic
       (doc/design.md section 8.5, ``.ci/run`` on a clean clone of 1552875): the summed current
       after either ramp lies within -0.32 to +2.76 % of the sizer's, the same as the operating
       point's.
     - Answered on the schematic.
   * - C10
     - A reading of the bias cell's change (the diffs of tcl/bias.tcl, tcl/readout.tcl,
       tcl/sizer.tcl, tcl/equations.tcl, benches/bias_drift.tcl and doc/equations.md against
       070363e) found benches/bias_drift.tcl running ngspice with a runner of its own beside
       ``tables::ngspice``, ``bias::solve`` and ``bias::solve_levels`` both solving the two
       levels, and a mirror ratio in doc/equations.md section 7 (1.09 at tt_27) that named no
       run.
     - low
     - The figure is taken out of doc/equations.md. The bench's runner stays: it checks a
       wider set of ngspice error lines (signoff's) and its own closing marker, which
       ``tables::ngspice`` would narrow. The two level solvers stay for now; ``bias::solve``
       also needs each follower's current.
     - ``tests/doc.test``; ``.ci/run`` on a clean clone.
     - Answered for the document; the two duplications are reported only.
   * - D4
     - VGS/R loop: 1.0 deg of phase margin at ff_m40; 20 of 40 mismatch samples unsettled after
       power-up.
     - high
     - MP7 four fingers to MP6's one, M6 eight: 81.47 deg or more.
     - Rows bias_settle_margin, bias_settle.
     - Answered on the schematic.
   * - C11
     - A reading of the change for D4 (the diffs of tcl/bias.tcl and benches/bias_drift.tcl
       against 00a2b54) found the VGS/R mirror's split defaulted and checked in three places,
       and MP6's fingers falling back to MP7's where the core's sum gave none, which would hide
       a sum written without them. The command benches' test helpers that run a bench under
       signoff's environment (tests/drift.test, tests/bias_loop.test) and the double-injection
       control text of benches/bias_loop.tcl and tests/cases/readout_ota/readout_loop.sp are
       alike.
     - low
     - ``bias::mirror_split`` gives the split, checked once; MP6's fingers are read from the
       sum with no fallback, and a sum without them is refused. The test helpers and the two
       probe texts stay: each probes a different loop, and each test file runs alone.
     - ``tests/bias.test`` (split-refused, split-no-n6); ``.ci/run`` on a clean clone, whose
       [[rebuilt]] check holds the sized schematics and report unchanged.
     - Answered for the split; the alike helpers and probe texts are reported only.
   * - D5
     - reports/sizing.md section 8 did not say that its table leaves out the line errors;
       doc/design.md sections 2.2 and 2.3 gave the earlier pair (W 80 um, 8 fingers).
     - medium
     - Both say what holds.
     - signoff in ``.ci/run`` at fdfb7c9.
     - Answered.
   * - C12
     - A reading of the changes for issues 35 and 36 (the diffs of tcl/bias.tcl,
       design/readout/draw.tcl, design/readout/paper.tcl, tests/bias.test, signoff/pending,
       signoff/readout.toml, the native_bias_moved patch and doc/design.md against 6530592)
       found that ``bias::core_solve`` started M6's share at 1 and so passed over the cell's
       own ratio, one over the split, which ``bias::vgs_cell`` gives it. After its four
       fixed-count steps, the summed current differed from a start at the ratio by at most
       1.1e-5 of its value (sf_85) at tt_27, ff_m40, sf_85 and fs_85, with and without the
       drift (a one-off run of both starts on the sized core).
     - low
     - The iteration starts from the cell's ratio. The sizing moved only in the last printed
       digits: three line errors of reports/sizing.md section 8 by 0.01 point, and
       sizing_corners.csv in its sixth digit.
     - ``.ci/run`` on a clean clone, whose [[rebuilt]] check holds the rewritten report.
     - Answered.
   * - D6
     - doc/design.md section 8.5 put the start at fs_m40 within 180 us with no condition,
       but the powerup bench runs nominal devices only.
     - low
     - Narrowed to nominal devices.
     - None (documents).
     - Answered. No row bounds start-up time.
   * - C13
     - A reading of the diffs since fdfb7c9 of tcl/bias.tcl, tcl/sizer.tcl, signoff/pending,
       doc/design.md, doc/sizer.md, doc/equations.md and reports/sizing.md found that doc/design.md section 8.3 said the supply passes 150 uA at
       fs_85 without naming the runs that showed it. The same reading found that section 8's last
       table is called the equation layer's in four places (the sizer's report and its comment,
       doc/sizer.md and doc/equations.md).
     - low
     - The sentence names the one-off runs, which the project does not keep. Each of the four is
       a short clause where its reader looks, so they stay.
     - ``tests/doc.test``; ``.ci/run`` on a clean clone.
     - Answered for the runs; the four clauses are reported only. The supply with the drift has
       no bench or row.
