# layout

- `pair.tcl` draws readout_pair in Magic with the kit's device generators
  (`sky130::<device>_defaults`, `_check`, `_draw` in `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl`).
  It reads W, L, nf of XM1, XM2, XMD1, XMD2 and L and model of XR1, XR2 from
  `build/netlist/readout_pair.spice`, and exits 1 if one of them is missing.
  It writes `build/layout/readout_pair.mag`, flat.
- `write_gds.tcl` loads `$CELL.mag` in a fresh Magic session and writes `$CELL.gds`.
- `make layout` runs both.

Floorplan: one row of units D A B B A D (A = XM1, B = XM2, each nf/2 fingers of W/nf; D = dummy,
gate, source and drain on vss). The row is mirror-symmetric: the two units of each device have their
drains on opposite sides. XR1 and XR2 lie side by side right of the row, one segment each, turned
or upright, whichever gives the smaller area. A p+ tap ring (psd, contacts, li, metal1) encloses
the row and the resistors and ties the substrate to vss.

The guard ring is drawn between the lines `# --- guard ring begin ---` and
`# --- guard ring end ---` in `pair.tcl`. With that block deleted the layout still builds; the
vss label stays on the left dummy's metal1.

Port labels: inp, inn, d1, d2, s1, s2 on metal2; vss on metal1.
