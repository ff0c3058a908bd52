from dataclasses import dataclass

from .magic import Box, Cell, LayoutError, device, generator_params, um
from .netlist import Subckt
from .rings import RING_CLEARANCE, draw_ring
from .rows import BUS_SPACING, bus, drop, place_row, stack_buses, stub

RISER = 600
RISER_PITCH = 1000


@dataclass(frozen=True)
class PairSizes:
    device: str = "pfet_01v8"
    w: float = 7.5
    l: float = 0.15
    nf: int = 4
    resistor: str = "res_high_po_2p85"
    resistor_l: float = 7.52

    rows = (("D", "A", "B", "B", "A", "D"), ("D", "B", "A", "A", "B", "D"))


FOLLOWERS = ("pfet_01v8", "pfet_01v8_lvt")
PAIR_PORTS = ("GA", "GB", "SA", "SB", "DA", "DB", "WELL")
PAIR_BUS = 500
# a finger carries SA, DA, DB and SB, each kept STRIPE_MARGIN in from the finger's ends
STRIPE_MARGIN = 300
W_LEAST = 4 * PAIR_BUS + 3 * BUS_SPACING + 2 * STRIPE_MARGIN
# metal3 risers from left to right; SA is last so that nothing crosses its way down to R_D
RISERS = ("GA", "GB", "DA", "DB", "SB", "SA")


def check(sizes):
    # the ring and well are drawn for thin oxide, so a thick-oxide pfet would break diff/tap.19
    if sizes.device not in FOLLOWERS:
        raise LayoutError(f"the pair's followers must be {' or '.join(FOLLOWERS)}, not {sizes.device}")
    if device(sizes.resistor).kind != "resistor":
        raise LayoutError(f"R_D must be a resistor, not {sizes.resistor}")
    if sizes.w < W_LEAST / 1000 - 1e-9:
        raise LayoutError(f"the pair's fingers must be at least {um(W_LEAST)} um wide for the four source and "
                          f"drain buses across them, not {sizes.w} um")
    generator_params(sizes.device, w=sizes.w, l=sizes.l, nf=sizes.nf)
    generator_params(sizes.resistor, l=sizes.resistor_l)


def pair_layout(sizes=PairSizes(), cache=None, name="lc_pair"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))

    # two rows, the lower one first
    lower = place_row(cell, "b", sizes.rows[1], sizes.device, sizes.w, sizes.l, sizes.nf, 0, 0)
    base = lower[0].frame.y1 - lower[0].instance.y
    upper = place_row(cell, "t", sizes.rows[0], sizes.device, sizes.w, sizes.l, sizes.nf, 0,
                      lower[0].frame.y2 + 600 - base)
    right = max(unit.frame.x2 for unit in lower + upper) + 1000
    riser_x = {net: right + RISER_PITCH * index + RISER // 2 for index, net in enumerate(RISERS)}
    ends = {net: x + 250 for net, x in riser_x.items()}
    lines = {net: [] for net in RISERS}

    # sources and drains
    for units in (lower, upper):
        active = [unit for unit in units if unit.role != "D"]
        stripe = active[0].stripes[0]
        rows = stack_buses(stripe.y2 - STRIPE_MARGIN, ("SA", "DA", "DB", "SB"), (PAIR_BUS,) * 4,
                           stripe.y1 + STRIPE_MARGIN)
        row_lines = {net: bus(cell, y, PAIR_BUS, active[0].frame.x1, ends[net]) for net, y in rows.items()}
        for unit in active:
            for source in unit.sources:
                drop(cell, source, row_lines["S" + unit.role])
            for drain in unit.drains:
                drop(cell, drain, row_lines["D" + unit.role])
        for net, line in row_lines.items():
            lines[net].append(line)

    # gates: the upper row's buses above it, the lower row's below it
    for units, sign in ((upper, 1), (lower, -1)):
        active = [unit for unit in units if unit.role != "D"]
        edge = max(u.frame.y2 for u in units) if sign > 0 else min(u.frame.y1 for u in units)
        near = edge + sign * (600 + PAIR_BUS // 2)
        far = near + sign * (PAIR_BUS + BUS_SPACING)
        row_lines = {"GB": bus(cell, near, PAIR_BUS, active[0].frame.x1, ends["GB"]),
                     "GA": bus(cell, far, PAIR_BUS, active[0].frame.x1, ends["GA"])}
        for unit in active:
            stub(cell, unit.top if sign > 0 else unit.bottom, row_lines["G" + unit.role])
        for net, line in row_lines.items():
            lines[net].append(line)

    # R_D right of the risers, its lower end below every bus so that the SB link crosses no other metal2
    resistor = cell.geometry(sizes.resistor, l=sizes.resistor_l)
    lowest = cell.extent().y1
    low_cy = lowest - BUS_SPACING - PAIR_BUS // 2
    rd = cell.place("rd", sizes.resistor, riser_x["SA"] + RISER // 2 + 1000,
                    low_cy - resistor.terminals["ends"][0].cy, l=sizes.resistor_l)
    for net, end in zip(("SB", "SA"), rd.terminals("ends")):
        cell.via("via1", end.cx, end.cy)
        lines[net].append(bus(cell, end.cy, PAIR_BUS, riser_x[net] - 250, end.cx + 160))

    # risers
    risers = {}
    for net, x in riser_x.items():
        ys = [line.cy for line in lines[net]]
        joined = []
        for line in sorted(lines[net], key=lambda line: line.cy):
            if not any(line.touches(other) for other in joined):
                cell.via("via2", x, line.cy)
                joined.append(line)
        risers[net] = cell.paint("m3", Box(x - RISER // 2, min(ys) - 250, x - RISER // 2 + RISER, max(ys) + 250))

    # ring, tied to the dummies: the left pair sideways, the right pair upwards clear of R_D
    inner = cell.extent().grown(RING_CLEARANCE)
    sides = draw_ring(cell, inner, "n")
    low, high = lower[0], upper[0]
    cell.paint("m1", Box(inner.x1, low.frame.y1, low.frame.x2, high.frame.y2))
    low, high = lower[-1], upper[-1]
    cell.paint("m1", Box(low.frame.x1, low.frame.y1, low.frame.x2, inner.y2))

    for net, riser in risers.items():
        cell.port(net, "m3", Box(riser.x1, riser.y2 - 500, riser.x2, riser.y2))
    cell.port("WELL", "m1", sides[1])
    return cell


def pair_schematic(sizes=PairSizes(), name="lc_pair"):
    check(sizes)
    circuit = Subckt(name, PAIR_PORTS)
    counts = {}
    for role in sizes.rows[0] + sizes.rows[1]:
        counts[role] = counts.get(role, 0) + 1
        if role == "D":
            nets = ("WELL",) * 3
        else:
            nets = (f"D{role}", f"G{role}", f"S{role}")
        circuit.mosfet(f"m{role}{counts[role]}", sizes.device, *nets, "WELL", sizes.w, sizes.l, sizes.nf)
    circuit.resistor("rd", sizes.resistor, "SA", "SB", "WELL", sizes.resistor_l)
    return circuit
