from dataclasses import dataclass

from .magic import Box, Cell, LayoutError, device, generator_params, um
from .netlist import Subckt
from .rings import RING_CLEARANCE, draw_ring
from .rows import BUS_SPACING, bus, drop, place_row, stack_buses, stub


@dataclass(frozen=True)
class MirrorSizes:
    device: str = "nfet_01v8"
    w: float = 5.0
    l: float = 2.0
    nf: int = 2
    outputs: int = 10

    @property
    def roles(self):
        half = self.outputs // 2
        return ["D"] + ["O"] * half + ["I"] + ["O"] * (self.outputs - half) + ["D"]


MIRROR_PORTS = ("IN", "OUT", "VSS")
WIDE_BUS = 1000
NARROW_BUS = 400
STRIPE_MARGIN = 200
W_LEAST = NARROW_BUS + 2 * WIDE_BUS + 2 * BUS_SPACING + 2 * STRIPE_MARGIN


def check(sizes):
    if device(sizes.device).kind != "mosfet" or not sizes.device.startswith("nfet"):
        raise LayoutError(f"the mirror needs an n-channel transistor, not {sizes.device}")
    if int(sizes.outputs) != sizes.outputs or sizes.outputs < 1:
        raise LayoutError(f"the mirror needs a whole number of output units, at least 1, not {sizes.outputs}")
    if sizes.w < W_LEAST / 1000 - 1e-9:
        raise LayoutError(f"the mirror's fingers must be at least {um(W_LEAST)} um wide for the IN, OUT and VSS "
                          f"buses across them, not {sizes.w} um")
    generator_params(sizes.device, w=sizes.w, l=sizes.l, nf=sizes.nf)


def mirror_layout(sizes=MirrorSizes(), cache=None, name="lc_mirror_1to10"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    units = place_row(cell, "m", sizes.roles, sizes.device, sizes.w, sizes.l, sizes.nf, 0, 0)
    active = [unit for unit in units if unit.role != "D"]
    stripe = units[0].stripes[0]

    # drains and sources
    rows = stack_buses(stripe.y2 - STRIPE_MARGIN, ("IN", "OUT", "VSS"), (NARROW_BUS, WIDE_BUS, WIDE_BUS),
                       stripe.y1 + STRIPE_MARGIN)
    right = units[-1].frame.x2 + 600
    lines = {
        "IN": bus(cell, rows["IN"], NARROW_BUS, active[0].frame.x1, right + NARROW_BUS),
        "OUT": bus(cell, rows["OUT"], WIDE_BUS, active[0].frame.x1, right + NARROW_BUS + 1000),
        "VSS": bus(cell, rows["VSS"], WIDE_BUS, units[0].frame.x1, units[-1].frame.x2),
    }
    for unit in active:
        for source in unit.sources:
            drop(cell, source, lines["VSS"])
        for drain in unit.drains:
            drop(cell, drain, lines["IN" if unit.role == "I" else "OUT"])
    for unit in (units[0], units[-1]):
        cell.via("via1", unit.frame.cx, lines["VSS"].cy)

    # gates, tied to the input's drain beyond the last dummy
    top = max(unit.frame.y2 for unit in units)
    gate = bus(cell, top + 600 + NARROW_BUS // 2, NARROW_BUS, active[0].frame.x1, right + NARROW_BUS)
    for unit in active:
        stub(cell, unit.top, gate)
    joint = cell.paint("m2", Box(right, lines["IN"].y1, right + NARROW_BUS, gate.y2))

    # ring, tied to the dummies
    inner = cell.extent().grown(RING_CLEARANCE)
    draw_ring(cell, inner, "p", thick=sizes.device.endswith("g5v0d10v5"))
    for unit, x in ((units[0], inner.x1), (units[-1], inner.x2)):
        cell.paint("m1", Box(min(x, unit.frame.x1), unit.frame.y1, max(x, unit.frame.x2), unit.frame.y2))

    cell.port("IN", "m2", joint)
    cell.port("OUT", "m2", Box(lines["OUT"].x2 - 500, lines["OUT"].y1, lines["OUT"].x2, lines["OUT"].y2))
    cell.port("VSS", "m2", Box(lines["VSS"].x1, lines["VSS"].y1, lines["VSS"].x1 + 500, lines["VSS"].y2))
    return cell


def mirror_schematic(sizes=MirrorSizes(), name="lc_mirror_1to10"):
    check(sizes)
    circuit = Subckt(name, MIRROR_PORTS)
    counts = {}
    for role in sizes.roles:
        counts[role] = counts.get(role, 0) + 1
        drain = {"I": "IN", "O": "OUT", "D": "VSS"}[role]
        gate = "VSS" if role == "D" else "IN"
        circuit.mosfet(f"m{role}{counts[role]}", sizes.device, drain, gate, "VSS", "VSS", sizes.w, sizes.l, sizes.nf)
    return circuit
