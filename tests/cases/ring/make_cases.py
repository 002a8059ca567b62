#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py    small GDS cases of the guard-ring check
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

# The cases use the 0.005 um manufacturing grid as database unit, so that gap_0p005 is one unit.
# Case gap_0p001 uses 0.001 um, the unit of the GDS that Magic writes.
DBU = 0.005
L = {
    "diff":  (65, 20),
    "poly":  (66, 20),
    "tap":   (65, 44),
    "psdm":  (94, 20),
    "nsdm":  (93, 44),
    "nwell": (64, 20),
}
IMPLANT_GROW = 0.125  # um, implant over the tap on each side

# case geometry (um): ring 12 x 8 outside and 0.5 wide, device diff 3 x 4 under 0.5 poly


def dbox(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1)


def put(cell, layer, shape):
    """Inserts a shape given in um (DBox, DPolygon) or a Region in database units."""
    cell.shapes(cell.layout().layer(*L[layer])).insert(shape)


def tap(cell, shape, implant="psdm"):
    """A tap shape (DBox or DPolygon, um) with its implant grown over it."""
    put(cell, "tap", shape)
    dbu = cell.layout().dbu
    put(cell, implant, db.Region(shape.to_itype(dbu)).sized(round(IMPLANT_GROW / dbu)))


def ring_polygon(x0, y0, x1, y1, w=0.5):
    """A closed ring as one polygon with a hole."""
    p = db.DPolygon(dbox(x0, y0, x1, y1))
    p.insert_hole(dbox(x0 + w, y0 + w, x1 - w, y1 - w))
    return p


def ring_sides(cell, x0, y0, x1, y1, w=0.5, gap=0.0, implant="psdm"):
    """A ring of four rectangles that abut at seams; a gap in the top side if gap > 0."""
    tap(cell, dbox(x0, y0, x1, y0 + w), implant)
    tap(cell, dbox(x0, y0 + w, x0 + w, y1 - w), implant)
    tap(cell, dbox(x1 - w, y0 + w, x1, y1 - w), implant)
    if gap > 0:
        xm = (x0 + x1) / 2
        tap(cell, dbox(x0, y1 - w, xm, y1), implant)
        tap(cell, dbox(xm + gap, y1 - w, x1, y1), implant)
    else:
        tap(cell, dbox(x0, y1 - w, x1, y1), implant)


def device(cell, x0, y0=2.0):
    """One nfet finger: diff 3 x 4 um, poly 0.5 um wide across it."""
    put(cell, "diff", dbox(x0, y0, x0 + 3, y0 + 4))
    put(cell, "poly", dbox(x0 + 1.25, y0 - 0.5, x0 + 1.75, y0 + 4.5))


def pair(cell):
    device(cell, 2.0)
    device(cell, 7.0)


def case_closed(c):
    tap(c, ring_polygon(0, 0, 12, 8)); pair(c)


def case_seam(c):
    ring_sides(c, 0, 0, 12, 8); pair(c)


def case_gap_0p300(c):
    ring_sides(c, 0, 0, 12, 8, gap=0.3); pair(c)


def case_gap_0p005(c):
    ring_sides(c, 0, 0, 12, 8, gap=0.005); pair(c)


def case_gap_0p001(c):
    ring_sides(c, 0, 0, 12, 8, gap=0.001); pair(c)


def case_no_tap(c):
    pair(c)


def case_outside(c):
    tap(c, ring_polygon(0, 0, 12, 8)); pair(c); device(c, 14.0)


def case_two_rings(c):
    tap(c, ring_polygon(0, 0, 6, 8)); device(c, 1.5)
    tap(c, ring_polygon(7, 0, 13, 8)); device(c, 8.5)


def case_no_device(c):
    tap(c, ring_polygon(0, 0, 12, 8))


def case_ntap(c):
    tap(c, ring_polygon(0, 0, 12, 8), implant="nsdm"); pair(c)


def case_ptap_in_nwell(c):
    tap(c, ring_polygon(0, 0, 12, 8)); pair(c)
    put(c, "nwell", dbox(-1, -1, 13, 9))


def case_corner_kiss(c):
    """Left C and right C of tap that touch only at the points (6, 0) and (6, 8)."""
    for b in [(0, 0, 6, 0.5), (0, 0.5, 0.5, 7.5), (0, 7.5, 6, 8),
              (6, -0.5, 12, 0), (11.5, 0, 12, 8), (6, 8, 12, 8.5)]:
        tap(c, dbox(*b))
    pair(c)


def case_crossbar(c):
    tap(c, ring_polygon(0, 0, 12, 8)); tap(c, dbox(5.75, 0.5, 6.25, 7.5)); pair(c)


def case_nested(c):
    tap(c, ring_polygon(0, 0, 20, 12)); tap(c, ring_polygon(1, 1, 13, 9))
    device(c, 3.0, 3.0); device(c, 15.0, 3.0)


def case_hierarchy(c):
    child = c.layout().create_cell("nfet")
    device(child, 0.0)
    for x in (2.0, 7.0):
        c.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0.0)))
    ring_sides(c, 0, 0, 12, 8)


def case_limit_diff_across(c):
    """Closed ring; the right device's diff runs on across the ring's right side to x = 14 um."""
    tap(c, ring_polygon(0, 0, 12, 8)); pair(c)
    put(c, "diff", dbox(10, 2, 14, 6))


def case_limit_thin_ring(c):
    tap(c, ring_polygon(0, 0, 12, 8, w=0.005)); pair(c)


CASES = {name[5:]: f for name, f in sorted(globals().items()) if name.startswith("case_")}


def main(argv):
    if len(argv) != 2 or argv[1] in ("--help", "-h"):
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    os.makedirs(argv[1], exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001 if name == "gap_0p001" else DBU
        draw(layout.create_cell("pair"))
        layout.write(os.path.join(argv[1], name + ".gds"))
    print(f"make_cases.py: wrote {len(CASES)} cases to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
