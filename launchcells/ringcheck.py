import argparse
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS layers, (layer, datatype)
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
METAL1 = (68, 20)
RPM = (86, 20)
CAPM = (89, 44)

# A ring's cuts are single cuts at most 0.6 um apart, with gaps of up to 0.43 um, or on a small ring a run that
# Magic spaces 0.17 um (licon) and 0.19 um (mcon) apart, with up to 0.436 um at a corner. A cut left out of a side
# opens a gap of at least 0.51 um. A corner cut left out is not caught, because its neighbours lie 0.53 um apart
# diagonally and the check grows cuts as squares.
MAX_CUT_GAP_UM = 0.5

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def read_top(path):
    """The layout in path and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: there is no such GDS file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{path}: cannot be read: {error.strerror}") from None
    if not head:
        raise CheckError(f"{path}: the file is empty")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: the GDS holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path}: the GDS holds {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged(True, 0)


def place(box, dbu):
    number = lambda value: f"{value * dbu:.6f}".rstrip("0").rstrip(".")
    return f"({number(box.left)}, {number(box.bottom)}) to ({number(box.right)}, {number(box.top)}) um"


def encircles(region, hole):
    """Whether region is one polygon with one hole that goes round the whole of hole."""
    if region.count() != 1 or next(region.each()).holes() != 1:
        return False
    return (hole - region.hulls()).is_empty()


def outline(ring):
    """The band that a ring should fill and the hole inside it.

    A closed ring is its own band. Around an open ring a rectangular band is assumed: the bounding box less the
    largest free area inside it, where a side that the free area reaches takes the width of the widest other side.
    """
    polygon = next(ring.each())
    if polygon.holes() >= 1:
        return ring, ring.holes()
    bounds = ring.bbox()
    free = (db.Region(bounds) - ring).merged(True, 0)
    if free.is_empty():
        return ring, db.Region()
    inner = max(free.each(), key=lambda piece: piece.area()).bbox()
    insets = [inner.left - bounds.left, inner.bottom - bounds.bottom,
              bounds.right - inner.right, bounds.top - inner.top]
    width = max(insets)
    left, bottom, right, top = (inset or width for inset in insets)
    if left + right >= bounds.width() or bottom + top >= bounds.height():
        return ring, db.Region()
    hole = db.Box(bounds.left + left, bounds.bottom + bottom, bounds.right - right, bounds.top - top)
    return db.Region(bounds) - db.Region(hole), db.Region(hole)


def breaks(band, hole, cover):
    """Boxes of the uncovered parts of band that cut across it from its outer edge to the hole."""
    gaps = (band - cover).merged(True, 0)
    filled = band.hulls()
    outer_edge = filled - filled.sized(-1)
    inner_edge = (hole.sized(1) - hole) & band
    across = gaps.overlapping(outer_edge).overlapping(inner_edge)
    if across.is_empty():
        return sorted((piece.bbox() for piece in gaps.each()), key=lambda box: (box.left, box.bottom)) or [band.bbox()]

    # a corner of the band, beside no part of the hole, is left out of a break's box: grown cuts seldom fill it
    reach = filled.bbox().width() + filled.bbox().height()
    beside = hole.sized(reach, 0, 2) + hole.sized(0, reach, 2)
    boxes = []
    for piece in across.each():
        clipped = db.Region(piece) & beside
        boxes.append(clipped.bbox() if not clipped.is_empty() else piece.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def check_ring(polygon, layers, growth):
    """The hole of a ring and its breaks, each (what, box)."""
    tap = db.Region(polygon)
    band, hole = outline(tap)
    if polygon.holes() > 1:
        return hole, [(f"tap with {polygon.holes()} holes, not one, within", tap.bbox())]
    if hole.is_empty():
        return hole, [("tap around no hole within", tap.bbox())]

    # tap
    found = []
    if polygon.holes() == 0:
        found += [("tap broken at", box) for box in breaks(band, hole, tap)]

    # interconnect
    for name in ("li1", "metal1"):
        over = layers[name] & band
        if not encircles(over, hole):
            found += [(f"{name} broken at", box) for box in breaks(band, hole, over)]

    # contact chains
    for name in ("licon", "mcon"):
        cuts = layers[name].inside(band)
        if cuts.is_empty():
            found.append((f"no {name} on the ring within", band.bbox()))
            continue
        chain = cuts.sized(growth).merged(True, 0)
        if not encircles(chain, hole):
            found += [(f"{name} chain broken at", box) for box in breaks(band, hole, chain)]
    return hole, found


def devices(layers):
    """(kind, region) of every device kind that must lie inside a ring."""
    return [("MOS gate", (layers["poly"] & layers["diff"]).merged(True, 0)),
            ("resistor body", (layers["poly"] & layers["rpm"]).merged(True, 0)),
            ("MiM capacitor", layers["capm"])]


def plural(count, word, many=None):
    return f"{count} {word if count == 1 else many or word + 's'}"


def check(path):
    """Problems found in the GDS at path, and the summary line when there are none."""
    layout, top = read_top(path)
    name, dbu = top.name, layout.dbu
    sources = {"tap": TAP, "diff": DIFF, "poly": POLY, "licon": LICON, "li1": LI1, "mcon": MCON,
               "metal1": METAL1, "rpm": RPM, "capm": CAPM}
    layers = {key: flat(layout, top, layer) for key, layer in sources.items()}
    growth = round(MAX_CUT_GAP_UM / 2 / dbu)

    # rings
    problems = []
    rings = [check_ring(polygon, layers, growth) for polygon in layers["tap"].each()]
    if not rings:
        problems.append(f"{name}: no ring")
    closed, opened = db.Region(), db.Region()
    for hole, found in rings:
        problems += [f"{name}: open ring: {what} {place(box, dbu)}" for what, box in found]
        if found:
            opened += hole
        else:
            closed += hole

    # devices
    counts = []
    for kind, region in devices(layers):
        counts.append(region.count())
        for piece in region.not_inside(closed).each():
            note = " (the ring around it is open)" if not db.Region(piece).inside(opened).is_empty() else ""
            problems.append(f"{name}: device outside a ring: {kind} at {place(piece.bbox(), dbu)}{note}")

    gates, bodies, capacitors = counts
    summary = (f"{name}: {plural(len(rings), 'closed ring')}, {plural(gates, 'MOS gate')}, "
               f"{plural(bodies, 'resistor body', 'resistor bodies')} and {plural(capacitors, 'MiM capacitor')}"
               f" inside {'it' if len(rings) == 1 else 'them'}")
    return problems, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.ringcheck",
                                     description="Every guard ring is closed and every device lies inside one.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.gds:
        try:
            problems, summary = check(path)
        except CheckError as error:
            problems = [str(error)]
        for problem in problems:
            print(problem)
        if problems:
            status = 1
        else:
            print(summary)
    return status


if __name__ == "__main__":
    sys.exit(main())
