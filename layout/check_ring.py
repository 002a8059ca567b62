#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check_ring.py    guard ring of taps around the pair
# ------------------------------------------------------------------------------
import sys

import klayout.db as db

HELP = """usage: check_ring.py GDS CELL

Flattens CELL of the GDS file and takes every gate region (poly 66/20 AND
diff 65/20) as one MOS finger. Passes when all fingers lie in the holes of one
closed ring of p+ substrate tap: tap 65/44 AND psdm 94/20, less nwell 64/20.
An n+ tap or a tap inside an n-well is no substrate guard ring.

The ring is the merged p+ tap with corners that only kiss kept apart, so a ring
that closes at a corner point has no hole. Shapes that abut at a seam merge.
A tap polygon with a cross bar (two holes) still counts as one ring, and a
finger may touch the ring's inner edge. Not checked: the ring's width, its
contacts (licon 66/44), its net, and whether a finger's diff stays inside.

Exit 0 prints 'guard ring: PASS'. Exit 1 prints 'guard ring: FAIL' and the
reason. Exit 2, for wrong arguments or an input that cannot be read, prints
'guard ring: FAIL' too."""

POLY   = (66, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
PSDM   = (94, 20)
NWELL  = (64, 20)
GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, length 6


def fail(reason, code=1):
    print(f"guard ring: FAIL: {reason}", file=sys.stderr if code == 2 else sys.stdout)
    sys.exit(code)


def region(layout, cell, layer):
    """One layer of the cell, flattened, without GDS properties."""
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    shapes.remove_properties()
    return shapes


def main(argv):
    if argv[1:] in (["--help"], ["-h"]):
        print(HELP)
        return 0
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
