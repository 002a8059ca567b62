# dummycolumn-sizer

The read-out of a compute-in-memory column on SKY130 (sky130A) at 1.2 V, and the Tcl 8.6 tool that
sizes it. The tool drives ngspice 45, xschem 3.4 and Magic 8.3 directly. The first block is a
degenerated folded-cascode OTA with its bias cell, used as the column's charge integrator. Its first
signed-off cell is `readout_pair`, the amplifier's input pair with its degeneration resistors and
guard ring.

## Set-up

    make         # the main job on its embedded default: netlists (xschem) and layouts (Magic) in build/
    make test    # the project's tests; the last line is 'N passed, N failed'

Other targets: `make netlist` (the cells' netlists and the benches' decks), `make benches` (the decks only), `make layout`, `make tables` (the device, passive and junction
tables of the 15 corners in build/tables/, as 50 ngspice runs in parallel, then their check),
`make bench-tables` (the table build time on 2 cores and on all of them against the floor of
the same runs' model loads, and the time and memory of loading the 1.2 V tables), `make vgs` (pair VGS and branch
headroom at the 11 sign-off corners), `make paper` (the equation layer's figures of the hand
sizing `design/readout/paper.tcl` at the 11 sign-off corners, in build/paper.md), `make check-ring` (the guard-ring check on the drawn pair),
`make size` (the sizer: sizes in build/sizing/sizes.tcl, the report reports/sizing.md and the
sized schematics written through xschem into design/readout/, and every sized device held
against a fresh ngspice run at every corner, doc/sizer.md), `make bench-size` (the sizer's time,
peak memory and evaluation count on one core),
`make signoff`, `make clean`. `JOBS=N` sets the number of parallel table runs (default: the core
count). Lengths and finger widths are given in um wherever the tool takes them (design files,
`lookup`, `equations`); a length in metres is refused. The scripts behind them print their
options with `--help`:

    tclsh tcl/sizer.tcl --help
    tclsh tcl/bench.tcl --help
    tclsh tcl/vgs.tcl --help
    $PYTHON_EXE layout/check_ring.py --help
    tclsh tests/all.tcl --help

## Tests and listed misses

`make test` builds the netlists, layouts and tables, then runs `tclsh tests/all.tcl`, which runs each `tests/*.test` file in a tclsh
of its own and ends with the line `N passed, N failed`. Its options are
`tclsh tests/all.tcl [--pending FILE] [--dir DIR] [PATTERN ...]`, so `tclsh tests/all.tcl ring.test`
runs one file.

A test case that fails stays in the suite. Where it cannot be mended yet, it is listed in
`signoff/pending` as a row `misses:FILE:TEST` followed by its reason with the figure it reached,
for example `misses:vgs.test:run-design-vref  least slack -3 mV, output top at fs_85`. A listed
failure is printed with its reason and does not fail the run, and the line before the closing line
counts the listed misses. An unlisted failure, a skipped test, a listed test that
passes ("remove the row"), a row that names no test and a garbled row each count in `N failed`
and fail the run.

## CI

`.ci/run` installs what it uses (tcllib, make and python3-docutils from Debian), builds with `make`,
builds the tables with `make tables`, runs the sizer with `--write` into build/sizing, runs `make test`, runs `signoff run signoff/readout.toml` and prints `signoff/pending`. It prints
the elapsed seconds of each stage (install, build, tables, size, test, signoff) and the total, and fails when the
tests or signoff fail. It passes with an empty HOME.

## Tools the project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/readout.toml` judges DRC, LVS,
  extraction, the specification's benches and the planted faults. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.
- ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout with its Python module (`$PYTHON_EXE`), Tcl 8.6
  with tcllib, and the sky130A kit under `$PDK_ROOT`.

Every ngspice run of the project starts as signoff's do: `set ngbehavior=hsa`, `set ng_nomodcheck`,
`set num_threads=1`, `set norefvalue` and `set numdgt=10`, from a `.spiceinit` in the run folder
(`tables::write_spiceinit`), and loads the kit section as signoff loads the corner (`decks::section`).

## Layout of the repository

    design/readout/   xschem schematics and symbols (the one source of truth for sizes),
                      drawn by draw.tcl and sized by the sizer; paper.tcl, the hand sizing
                      and the sizer's seed
    layout/           Magic Tcl that draws each cell from its netlist; the guard-ring check
    tcl/              the sizer's Tcl: sizer.tcl (command line), decks.tcl, tables.tcl and
                      lookup.tcl (device tables of every finger width), bench.tcl (their
                      build time and load), equations.tcl (the amplifier's figures from
                      the tables), readout.tcl (the sizing procedure), xschem.tcl
                      (schematic attributes through xschem in batch), vgs.tcl (pair VGS
                      and headroom), netlist.tcl (the SPICE netlist reader of
                      the sizer, the layout and vgs.tcl), fresh.tcl (the sized devices
                      against fresh ngspice runs), bias.tcl (the bias cell's sizing and
                      its figures at every corner)
    benches/          the bias cell's benches: xschem schematics of bias, branches,
                      powerup and settle (netlisted into build/benches by make), post.tcl
                      (their figures against the sizer's design), and the signoff command
                      benches bias_drift.tcl (restores the resistor's drift) and
                      bias_loop.tcl (the VGS/R loop's gain by a probe at the follower's
                      gate), both running ngspice through run.tcl
    reports/          sizing.md, the sizer's report, and sizing_corners.csv, its design
                      at every corner that the benches read (both generated by make size)
    signoff/          readout.toml, and copies of the locked readout.limits.toml and pending list
    tests/            tcltest suites and their runner all.tcl; tests/cases/ (own inputs),
                      tests/faults/ (planted faults as patches)
    doc/              design notes (design.md), the tables (tables.md), the equation layer
                      (equations.md), the sizer (sizer.md) and the review table
                      (design_review.rst)

The open items, each with its reason, are in `signoff/pending`; CI prints that list.
