# layout

## 1. Files and build

The layout of readout_pair is drawn by Magic Tcl on the kit's device generators
(`sky130::<device>_defaults`, `_check` and `_draw` in `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl`).
`make layout` runs two scripts in `build/layout`, each in a Magic session of its own.

| File | Reads | Writes |
|---|---|---|
| `pair.tcl` | `build/netlist/readout_pair.spice` | `build/layout/readout_pair.mag` |
| `write_gds.tcl` | `build/layout/$CELL.mag` | `build/layout/$CELL.gds` |

`pair.tcl` takes W, L and nf of XM1, XM2, XMD1 and XMD2 from the netlist, and the model, L and
nets of every resistor segment named XR1 or XR2 and one letter. It exits 1 if one of them is
missing, if R1 and R2 have different segment counts or an odd count, if the segments differ in
size, if a segment does not join s1 (XR1) or s2 (XR2) to sm with its body on vss, if XM1 or XM2
has an odd nf, or if the unit width leaves no room for the four metal2 tracks. The generated device cells are flattened into the saved cell, so
`readout_pair.mag` holds no instances. `write_gds.tcl` takes the cell name from the environment
variable CELL and loads the cell in a fresh Magic session before it writes the GDS.

## 2. Floorplan

Coordinates run with x to the right and y up, and the origin is the centre of the transistor row.
The row holds six units in the order D A B B A D. A is a unit of XM1 and B a unit of XM2, each with
nf/2 fingers of W/nf. D is a dummy (XMD1 on the left, XMD2 on the right) whose gate, source and drain
are tied to vss by one metal1 plate. The row is mirror-symmetric, so the two units of each device
have their drains on opposite sides.

R1 and R2 are each made of P equal segments in parallel, where P is the count of XR1 segments in
the netlist. The 2P segments lie right of the row in one stack in common centroid, in the order
A B B A repeated (XR1a XR2a XR2b XR1b XR1c XR2c XR2d XR1d for P = 4), so R1 and R2 share their
centroid. An odd P cannot share a centroid in one such stack and is refused. The segments are
placed at one pitch of segment width plus 0.48 um and all in the same orientation. Turned segments
have their bodies along x and are stacked from top to bottom. Upright segments have their bodies
along y and stand side by side from left to right. The orientation with the smaller area inside
the guard ring is drawn, which is upright for the netlist's eight segments.

Four metal2 tracks run over the row, from top to bottom s1, d1, d2 and s2. The metal2 gate bar of
inp lies above the row and connects the A units. The gate bar of inn lies below the row and connects
the B units. One end of each segment (the left end when turned, the top end when upright) takes s1 on the XR1
segments and s2 on the XR2 segments. The s1 vias sit on the outer part of their pads and the s2
vias on the inner part, and each of the two nets joins its vias with one straight metal2 bus. The
net s1 runs on metal2 from the end of its track to its bus, upright along the centre line of XR1a.
Upright, s2 runs from the end of its track along the centre line of XR2a to its bus, which lies
inside the s1 bus. Turned, the s1 bus spans the whole stack between the row and the s2 vias, so
s2 drops beside the row, passes below the last s1 via and rises to its bus.
The other ends of all segments form the net sm, one metal1 strip across their pads.

A closed ring of p+ substrate tap (psd with contacts, li and metal1) encloses the row and the
resistors. Its inner edge is 0.40 um from the row and 0.60 um from the resistors. Metal1 straps join
each dummy plate to the top and bottom sides of the ring, which ties the ring and the substrate to
vss.

## 3. Procedures of pair.tcl

The main procedure `draw_pair` calls one procedure for each part of the floorplan, in the order of
the table below. The parts share one floorplan dict, which each procedure reads and extends.

| Procedure | Part |
|---|---|
| `read_sizes` | device sizes and the resistor stack order from the netlist, with the checks of section 1 |
| `draw_row` | generated cells of the units A, B, D1 and D2, their x positions and columns |
| `draw_resistors` | generated cell of one segment, orientation and segment positions |
| `place_cells` | placement of the generated cells and flattening into readout_pair |
| `route_row` | column vias, gate contact bars, metal2 tracks and gate bars |
| `tie_dummies` | metal1 plate over each dummy |
| `route_resistors` | resistor terminals s1, s2 and sm |
| `draw_guard_ring` | p+ tap ring and the metal1 straps from the dummy plates to it |
| `draw_labels` | port labels and port order |

The planted fault guard_ring_deleted (`tests/faults/guard_ring_deleted.patch`) removes
`draw_guard_ring` and its one call in `draw_pair`. The layout still builds without it, because the
vss label sits on the left dummy's metal1 plate.

## 4. Ports

The port labels are placed on metal in the schematic's port order.

| Index | Port | Layer | Class | Use |
|---|---|---|---|---|
| 1 | inp | metal2 | input | signal |
| 2 | inn | metal2 | input | signal |
| 3 | d1 | metal2 | inout | signal |
| 4 | d2 | metal2 | inout | signal |
| 5 | s1 | metal2 | inout | signal |
| 6 | s2 | metal2 | inout | signal |
| 7 | vss | metal1 | inout | ground |

## 5. Guard-ring check

`check_ring.py` (run by `make check-ring` with `$PYTHON_EXE`, which has the klayout module) reads
`build/layout/readout_pair.gds`. It passes when every gate region of the cell lies inside one closed
ring of p+ substrate tap. The ring's width, contacts and net are left to DRC and LVS. The rule in
full and the exit codes are printed by `check_ring.py --help`, and `tests/ring.test` holds its
cases.
