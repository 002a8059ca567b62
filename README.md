# dummycolumn-sizer

The read-out of a compute-in-memory column on SKY130 (sky130A) at 1.2 V, and the Tcl 8.6 tool that
sizes it. The tool drives ngspice 45, xschem 3.4 and Magic 8.3 directly. The first block is a
degenerated folded-cascode OTA with its bias cell, used as the column's charge integrator. Its first
signed-off cell is `readout_pair`, the amplifier's input pair with its degeneration resistors and
guard ring.

## Set-up

    make         # the main job on its embedded default: netlists (xschem) and layouts (Magic) in build/
    make test    # the project's tests; the last line is 'N passed, N failed'

Other targets: `make netlist`, `make layout`, `make vgs` (pair VGS and branch headroom at the 11
sign-off corners), `make check-ring` (the guard-ring check on the drawn pair), `make signoff`,
`make clean`.

## Tools the project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/readout.toml` judges DRC, LVS,
  extraction, the specification's benches and the planted faults. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.
- ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout with its Python module (`$PYTHON_EXE`), Tcl 8.6
  with tcllib, and the sky130A kit under `$PDK_ROOT`.

Every ngspice run of the project starts as signoff's do: `set ngbehavior=hsa`, `set ng_nomodcheck`,
`set num_threads=1`, from a `.spiceinit` in the run folder.

## Layout of the repository

    design/readout/   xschem schematics (the one source of truth for sizes)
    layout/           Magic Tcl that draws each cell from its netlist; the guard-ring check
    tcl/              the sizer's Tcl (today: the pair VGS and headroom run)
    signoff/          readout.toml, and copies of the locked readout.limits.toml and pending list
    tests/            tcltest suites; tests/cases/ (own inputs), tests/fixtures/, tests/faults/
    docs/             design notes and the review table

The open items, each with its reason, are in `signoff/pending`; CI prints that list.
