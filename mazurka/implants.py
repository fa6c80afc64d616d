"""Enclosure of diffusion and taps by their implant in a GDS layout.

The SKY130 periphery rules psd.5a and nsd.5a ask for 0.125 um of psdm or nsdm
around diffusion, and psd.5b and nsd.5b the same around taps, except on an
edge that butts the opposite implant. The kit's KLayout deck checks the
implants' own width and spacing but not these enclosures, and Magic, which
makes the implants itself, does not check them in a GDS it reads, so the
project checks them here. Butting edges are not exempted: the drawn ring
has none, and one would be reported.

    python -m mazurka.implants build/layout/ring.gds

prints one line per rule and one per violation with its place in um, and
exits 1 on a violation or an input it cannot read.
"""
import sys
from pathlib import Path

import klayout.db as db

ENCLOSURE = 0.125   # um, psd.5a, psd.5b, nsd.5a, nsd.5b

DIFF, TAP = (65, 20), (65, 44)
PSDM, NSDM = (94, 20), (93, 44)


def fail(message):
    print(f"implants: {message}", file=sys.stderr)
    raise SystemExit(1)


def read(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path}: unreadable ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def halfway(inner, outer):
    """Midpoint between the centre of the inner edge and its foot on the outer
    edge's line: the place of a violation, in database units."""
    cx, cy = (inner.p1.x + inner.p2.x) / 2, (inner.p1.y + inner.p2.y) / 2
    dx, dy = outer.p2.x - outer.p1.x, outer.p2.y - outer.p1.y
    length = dx * dx + dy * dy
    if length == 0:
        return cx, cy
    t = ((cx - outer.p1.x) * dx + (cy - outer.p1.y) * dy) / length
    fx, fy = outer.p1.x + t * dx, outer.p1.y + t * dy
    return (cx + fx) / 2, (cy + fy) / 2


def violations(path):
    """Rule name -> list of (x, y, enclosure) in um, worst enclosure first."""
    layout, top = read(path)

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()

    diff, tap, psdm, nsdm = region(DIFF), region(TAP), region(PSDM), region(NSDM)
    if diff.is_empty() and tap.is_empty():
        fail(f"{path}: no diffusion or tap")
    limit = int(round(ENCLOSURE / layout.dbu))
    found = {}
    for rule, shapes, implant in (("psd.5a", diff & psdm, psdm), ("nsd.5a", diff & nsdm, nsdm),
                                  ("psd.5b", tap & psdm, psdm), ("nsd.5b", tap & nsdm, nsdm)):
        places = []
        for pair in shapes.inside_check(implant, limit, db.Metrics.Euclidian).each():
            x, y = halfway(pair.first, pair.second)
            places.append((x * layout.dbu, y * layout.dbu, round(pair.distance() * layout.dbu, 4)))
        found[rule] = sorted(places, key=lambda place: place[2])
    bare = {"diffusion": diff - psdm - nsdm, "tap": tap - psdm - nsdm}
    for name, shapes in bare.items():
        found[f"{name} without implant"] = [
            (box.center().x * layout.dbu, box.center().y * layout.dbu, 0.0)
            for box in (polygon.bbox() for polygon in shapes.each())]
    return found


def main(argv):
    if len(argv) != 1:
        fail("usage: python -m mazurka.implants LAYOUT.gds")
    found = violations(argv[0])
    total = 0
    for rule, places in found.items():
        limit = f" (enclosure at least {ENCLOSURE} um)" if "." in rule else ""
        print(f"{rule}: {len(places)} violations{limit}")
        for x, y, gap in places:
            print(f"  at ({x:.3f}, {y:.3f}): {gap:.3f} um")
        total += len(places)
    print(f"implant enclosure: {'PASS' if total == 0 else 'FAIL'}, {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
