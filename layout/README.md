# layout

- `pair.tcl` draws readout_pair in Magic with the kit's device generators
  (`sky130::<device>_defaults`, `_check`, `_draw` in `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl`).
  It reads W, L, nf of XM1, XM2, XMD1, XMD2 and L and model of XR1a, XR1b, XR2a, XR2b from
  `build/netlist/readout_pair.spice`, and exits 1 if one of them is missing or if the four
  resistor segments differ in model or L.
  It writes `build/layout/readout_pair.mag`, flat.
- `write_gds.tcl` loads `$CELL.mag` in a fresh Magic session and writes `$CELL.gds`.
- `make layout` runs both.

Floorplan: one row of units D A B B A D (A = XM1, B = XM2, each nf/2 fingers of W/nf; D = dummy,
gate, source and drain on vss). The row is mirror-symmetric: the two units of each device have their
drains on opposite sides. The four resistor segments lie right of the row in common centroid,
XR1a XR2a XR2b XR1b (A B B A), at one pitch (segment width + 0.48 um) and all in the same
orientation: turned (bodies along x, stacked top to bottom) or upright (bodies along y, left to
right), whichever gives the smaller area. R1 = XR1a + XR1b and R2 = XR2a + XR2b then share their
centroid. One end of each segment (the left end turned, the top end upright) takes s1 (XR1a),
sm (XR2a, XR1b) and s2 (XR2b); the other end takes r1 (XR1a, XR1b) and r2 (XR2a, XR2b).
s1 and s2 run on metal2 from the row's tracks to XR1a and XR2b; sm and r1 are straight metal2
lines between their vias; r2 is metal1 across the gap between its two adjacent pads.
A p+ tap ring (psd, contacts, li, metal1) encloses the row and the resistors and ties the
substrate to vss.

The guard ring is drawn between the lines `# --- guard ring begin ---` and
`# --- guard ring end ---` in `pair.tcl`. With that block deleted the layout still builds; the
vss label stays on the left dummy's metal1.

Port labels: inp, inn, d1, d2, s1, s2 on metal2; vss on metal1.
