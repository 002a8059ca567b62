# Review table

One row per finding of the design review of the plan (R1 to R9, W1 to W4) and of the second review
of the plan (S1, S2). Each row names the test or run that answers the finding and its state today.
"Open" names the step that will answer it.

| id | finding | answered by | state |
|---|---|---|---|
| R1 | The folded-cascode stack may not fit 1.2 V at out = inn = inp = Vref at the cold and skewed corners. | `make vgs` (tcl/vgs.tcl): pair VGS with body effect and the branch sum at all 11 corners; docs/design.md section 1. The run exits 1 and names the part and corner where a slack is negative. | First answer: nfet pair, Vref 0.78 V, least slack 5 mV (output top, fs_85). Open: the headroom equation with the case just inside and just outside (step 2, equations:headroom). |
| R2 | A plain folded cascode gives about 50 dB at 1.2 V; OP-table gain estimates run high. | Loop bench at 11 corners on the amplifier; prediction against it. | Open: amplifier and loop bench not built (cells:readout, readout:spec:dc_gain). |
| R3 | Tables lacked the sf and fs corners and the passive corners; the kit's sf section makes the nfet fast and the pfet slow. | Tables at 15 corners; a test of the sf and fs senses; ss resistance against hh within 0.1%. | Open: step 1 (tables:*). |
| R4 | `alter` of L keeps the model bin of parse time. | One instance per (L, finger width); one table row against a fresh single-instance deck; a lookup outside the grid fails. | Open: step 1 (tables:*). |
| R5 | No offset model: the sizer picked small resistors and pairs. | Pelgrom offset equation; predicted 3 sigma against the offset Monte Carlo at tt_27. | Open: step 2 (equations:offset, prediction:offset). |
| R6 | A planted fault can survive (pair W halved in a resistor-dominated noise budget); the sizer would overwrite a fault's patch. | The sizer's fault predictions against signoff's fault results; fault builds run `make netlist layout` only. | Partly: guard_ring_deleted's build is `make layout` and never the sizer. Open: the sizer's predictions (sizer:size). |
| R7 | A full-grid search runs for days. | The sizer's printed evaluation count. | Open: sizer:size. |
| R8 | The integrator was never simulated; an nfet reset switch at Vref is gigaohms. | integ bench on readout_int at 11 corners; pfet or transmission-gate switch. | Open: cells:readout_int. |
| R9 | CI's run count was undercounted. | signoff's run count and CI's time in each closing note. | Open: recorded per issue; today's count is in the closing note of issue 2. |
| W1 | CI judged a layout it never built. | .ci/run runs `make test` (which builds), then `make netlist layout`, then signoff. | Answered: CI's build step. |
| W2 | A fault's rebuild did not reach the checked file. | guard_ring_deleted: its build is `make layout`, which writes build/layout/readout_pair.gds; the check reads only that file. | Answered: signoff's faults check on guard_ring_deleted. |
| W3 | The kit's ss and ff sections hold typical passives. | Table decks swap the passive files as signoff does; a test holds ss's R to hh's. | Open: step 1 (tables:passives). |
| W4 | Without the kit's start-up file ngspice reads W per finger when nf > 1. | Every project run writes a .spiceinit with ngbehavior=hsa, ng_nomodcheck, num_threads=1 (tcl/vgs.tcl today). | Answered for the runs that exist: tcl/vgs.tcl. |
| S1 | The self-biased bias cell has no start-up circuit and no bench powers it up; a solved operating point hides a dead state that meets supply_current. | A start-up circuit, and a gating power-up bench (vdd ramped from 0 V, slow and fast, no nodeset, all 11 corners) on the bias current and out. | Open, rule written in docs/design.md section 2; listed under cells:readout in signoff/pending. |
| S2 | Headroom and gain are checked only at out = Vref, while the integrator's output swings; the charge's sign is not stated. | Charge sign stated (out falls from Vref, docs/design.md section 1); gain and saturation at both ends of the output range at 11 corners and a gating limit on the integ bench's full-scale error. | Open, rule written in docs/design.md section 2; listed under cells:readout_int in signoff/pending. |
