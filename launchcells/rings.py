import math
from dataclasses import dataclass

from .magic import Box, Cell, LayoutError, device, nm, um
from .netlist import Subckt

TAP_BAND = 600
CONTACT_INSET = 150
WELL_OVERLAP = 200
# nwell overlap of a thick-oxide n-tap, 0.33 um (diff/tap.19)
WELL_OVERLAP_THICK = 400
RING_CLEARANCE = 1000
# contacts: single cuts at most CUT_PITCH apart, inside the ring check's 0.5 um gap, on a ring whose shorter
# side spans at least CHAIN_LEAST between its corner cuts, so that every step is at least 0.465 um and a cut
# left out of a side opens a gap the check catches; a smaller ring keeps a continuous band. Extraction makes
# every cut a rung between tap, local interconnect and metal1, and with continuous bands at Magic's 0.34 um
# pitch the op amp's reduced VSS network held 8,046 resistors, against 5,873 with single cuts.
CUT = 170
CUT_PITCH = 600
CHAIN_LEAST = 2000
# the hole inside a ring: tap spacing across it (difftap.3) and the area of a metal1 hole (m1.7)
HOLE_LEAST = 270
HOLE_AREA_LEAST = 0.14


# LU.2, LU.3: the ring is a cell's only tap, so every diffusion inside must lie nearer than this to the
# nearest of the ring's licons, which lie along the middle of the tap band at most CUT_PITCH apart
LATCHUP_REACH = 15000


def tap_distance(perpendicular):
    """The distance in nm to the nearest cut of a point perpendicular nm from the middle line of the tap band."""
    return math.hypot(perpendicular, CUT_PITCH // 2)


def reach(inner, box):
    """How far the point of box farthest from the ring just outside inner lies from it, in nm."""
    def along(low, high, first, last):
        middle = min(max((low + high) / 2, first), last)
        return min(middle - low, high - middle)
    return min(along(inner.x1, inner.x2, box.x1, box.x2), along(inner.y1, inner.y2, box.y1, box.y2))


def check_latchup(cell, inner, kind):
    """Refuse a transistor that the ring just outside inner taps and that lies beyond LU.2 and LU.3's reach.

    A p ring taps the n-channel transistors inside it, an n ring the p-channel ones in its well. A transistor
    that a ring of the same kind drawn before has already judged is tapped by that nearer ring; one placed
    inside it afterwards is judged here. The names of the transistors judged are returned.
    """
    judged = set()
    for instance in cell.instances:
        if device(instance.device).kind != "mosfet" or instance.device[0] == kind:
            continue
        diffusion = instance.terminals("diffusion")[0]
        if not inner.contains(diffusion):
            continue
        judged.add(instance.name)
        if any(drawn == kind and instance.name in earlier for drawn, _nearer, earlier in cell.rings):
            continue
        distance = tap_distance(reach(inner, diffusion) + TAP_BAND // 2)
        if distance >= LATCHUP_REACH:
            raise LayoutError(f"{cell.name}: diffusion of {instance.name} lies {distance / 1000:g} um from the "
                              f"ring's tap contacts, and LU.2 and LU.3 need less than {um(LATCHUP_REACH)} um; "
                              "narrower fingers are needed")
    return judged


def check_hole(width, height):
    """Refuse a ring around a box of width by height nm that the tap spacing or the metal1 hole area rules forbid."""
    if min(width, height) < HOLE_LEAST:
        raise LayoutError(f"a ring around {um(width)} by {um(height)} um breaks difftap.3: "
                          f"the hole must be at least {um(HOLE_LEAST)} um across")
    if width * height < HOLE_AREA_LEAST * 1e6 - 1e-6:
        raise LayoutError(f"a ring around {um(width)} by {um(height)} um breaks m1.7: "
                          f"the hole must be at least {HOLE_AREA_LEAST} um² in area")


def band(inner, near, far):
    """The four sides of the band between inner grown by near and by far."""
    a, b = inner.grown(near), inner.grown(far)
    return [Box(b.x1, b.y1, b.x2, a.y1), Box(b.x1, a.y2, b.x2, b.y2),
            Box(b.x1, a.y1, a.x1, a.y2), Box(a.x2, a.y1, b.x2, a.y2)]


def spread(first, last):
    """Centres of cuts from first to last, both included, at most CUT_PITCH apart."""
    if last <= first:
        raise LayoutError(f"a chain of cuts from {first} to {last} nm has no length")
    count = -(-(last - first) // CUT_PITCH)
    return [first + round((last - first) * index / count / 5) * 5 for index in range(count + 1)]


def chain(inner):
    """The ring's contact areas: single cuts where both sides are long, else a continuous band.

    The top and bottom sides hold the corners' cuts, and the left and right sides the cuts between them.
    """
    sides = band(inner, CONTACT_INSET, TAP_BAND - CONTACT_INSET)
    outer = inner.grown(TAP_BAND - CONTACT_INSET)
    if min(outer.width, outer.height) - CUT < CHAIN_LEAST:
        return sides
    half = CUT // 2
    areas = []
    for side in sides[:2]:
        areas += [Box(x - half, side.y1, x + half, side.y2) for x in spread(side.x1 + half, side.x2 - half)]
    between = spread(sides[0].cy, sides[1].cy)[1:-1]
    for side in sides[2:]:
        areas += [Box(side.x1, y - half, side.x2, y + half) for y in between]
    return areas


def draw_ring(cell, inner, kind, thick=False):
    """A closed tap ring of tap, contacts, local interconnect and metal1 just outside inner; its metal1 sides."""
    if kind not in ("p", "n"):
        raise LayoutError(f"ring kind '{kind}' is neither p nor n")
    check_hole(inner.width, inner.height)
    cell.rings.append((kind, inner, check_latchup(cell, inner, kind)))
    prefix = "mv" if thick else ""
    tap, contact = f"{prefix}{kind}tap", f"{prefix}{kind}tapc"
    sides = band(inner, 0, TAP_BAND)
    for side in sides:
        for layer in (tap, "li", "m1"):
            cell.paint(layer, side)
    for area in chain(inner):
        cell.paint(contact, area)
        cell.paint("mcon", area)
    if kind == "n":
        cell.paint("nwell", inner.grown(TAP_BAND + (WELL_OVERLAP_THICK if thick else WELL_OVERLAP)))
    return sides


@dataclass(frozen=True)
class RingSizes:
    width: float = 10.0
    height: float = 10.0


def check(sizes):
    check_hole(nm(sizes.width), nm(sizes.height))


def ring_layout(kind, sizes, cache=None, name=None):
    check(sizes)
    cell = Cell(name or f"lc_ring_{kind}", **({"cache": cache} if cache else {}))
    sides = draw_ring(cell, Box.um(0, 0, sizes.width, sizes.height), kind)
    cell.port(RING_PORTS[kind], "m1", sides[1])
    return cell


def ring_schematic(kind, sizes, name=None):
    check(sizes)
    return Subckt(name or f"lc_ring_{kind}", (RING_PORTS[kind],))


RING_PORTS = {"p": "SUB", "n": "WELL"}
