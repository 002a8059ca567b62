#!/usr/bin/env python3
"""Guard-ring check of one cell of a GDS file (sky130A layers).

Usage: check_ring.py GDS CELL

The check flattens CELL and takes every gate region, poly 66/20 AND diff 65/20, as one MOS
finger. It passes when all fingers lie in the holes of ONE closed ring of p+ substrate tap.

The ring layer is tap 65/44 AND psdm 94/20, less nwell 64/20. The devices of readout_pair are
sky130_fd_pr__nfet_01v8_lvt in the p substrate, and their guard ring is the p+ tap that ties
the substrate to vss. An n+ tap (tap under nsdm 93/44) or a tap inside an n-well is not that
ring, so it does not count.

The ring is the merged p+ tap, with corners that only kiss kept apart: a ring that closes only
at a corner point has no hole. Shapes that abut at a seam merge and close the ring. All fingers
must lie in the holes of one merged tap polygon; a polygon with a cross bar has two holes and
still counts as one ring. A finger may touch the ring's inner edge.

The check does not look at the ring's width, its contacts (licon 66/44), its net, or whether
the diff of a finger stays inside the ring (tests/ring.test, ring-4.x).

Exit 0: 'guard ring: PASS'. Exit 1: 'guard ring: FAIL' and the reason.
Exit 2: wrong arguments or an input that cannot be read; it also prints 'guard ring: FAIL'.
"""
import sys

import klayout.db as db

POLY, DIFF, TAP, PSDM, NWELL = (66, 20), (65, 20), (65, 44), (94, 20), (64, 20)
GDS_HEADER = b"\x00\x06\x00\x02"  # first record of a GDSII stream: length 6, type HEADER


def fail(reason, code=1):
    print(f"guard ring: FAIL: {reason}", file=sys.stderr if code == 2 else sys.stdout)
    sys.exit(code)


def region(layout, cell, layer):
    """All shapes of one layer of the cell, flattened, with GDS properties dropped."""
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    shapes.remove_properties()
    return shapes


def main(argv):
    if len(argv) != 3:
        fail("usage: check_ring.py GDS CELL", 2)
    path, name = argv[1], argv[2]
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        fail(f"cannot open {path}: {e.strerror}", 2)
    if head != GDS_HEADER:
        fail(f"{path} is not a GDSII stream (it does not start with a HEADER record)", 2)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        fail(f"cannot read {path}: {e}", 2)
    cell = layout.cell(name)
    if cell is None:
        fail(f"no cell {name} in {path}", 2)

    um = layout.dbu
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    n = gates.count()
    if n == 0:
        fail(f"no MOS gate region (poly 66/20 AND diff 65/20) in cell {name}")
    tap = region(layout, cell, TAP)
    if tap.is_empty():
        fail(f"no tap 65/44 in cell {name}")
    ptap = (tap & region(layout, cell, PSDM)) - region(layout, cell, NWELL)
    if ptap.is_empty():
        fail("no p+ substrate tap: no tap 65/44 under psdm 94/20 outside nwell 64/20")
    rings = [p for p in ptap.merged(True, 0).each() if p.holes() > 0]
    if not rings:
        fail("the p+ tap forms no closed ring (no hole): the ring has a gap or is not drawn")

    held = [gates.inside(db.Region(p).holes()).count() for p in rings]
    best = max(range(len(rings)), key=lambda i: held[i])
    ring = rings[best]
    if held[best] < n:
        in_any = gates.inside(ptap.merged(True, 0).holes()).count()
        if in_any == n:
            fail(f"the {n} gate regions lie in different rings; one ring holds at most {held[best]}")
        out = gates.not_inside(db.Region(ring).holes())
        c = next(iter(out.each())).bbox().center()
        fail(f"gate regions outside the ring: {n - held[best]} of {n}; "
             f"one is centred at ({c.x * um:.3f}, {c.y * um:.3f}) um")
    box = ring.bbox()
    print(f"guard ring: PASS: {n} gate regions (poly AND diff) inside one closed p+ tap ring, "
          f"outer size {box.width() * um:.3f} x {box.height() * um:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
