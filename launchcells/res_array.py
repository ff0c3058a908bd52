from dataclasses import dataclass

from .magic import VIAS, Box, Cell, LayoutError, device, generator_params
from .netlist import Subckt
from .rings import RING_CLEARANCE, draw_ring

SEGMENT_GAP = 1000
END_BUS = 2000
END_INSET = 100


@dataclass(frozen=True)
class ResArraySizes:
    resistor: str = "res_high_po_5p73"
    l: float = 7.55
    count: int = 10
    connection: str = "parallel"
    dummies: int = 1

    @property
    def width(self):
        return device(self.resistor).width


PORTS = ("A", "B", "SUB")


def check(sizes):
    if device(sizes.resistor).kind != "resistor":
        raise LayoutError(f"the array needs a res_high_po segment, not {sizes.resistor}")
    if sizes.connection not in ("series", "parallel"):
        raise LayoutError(f"connection '{sizes.connection}' is neither series nor parallel")
    if int(sizes.count) != sizes.count or int(sizes.dummies) != sizes.dummies:
        raise LayoutError("the counts of segments and dummies must be whole numbers")
    if sizes.count < 1 or sizes.dummies < 0:
        raise LayoutError("the array needs at least one segment and no negative dummy count")
    generator_params(sizes.resistor, l=sizes.l)


def chain(sizes):
    """The two nets of each segment, from A to B."""
    if sizes.connection == "parallel":
        return [("A", "B")] * sizes.count
    nets = ["A"] + [f"n{index}" for index in range(1, sizes.count)] + ["B"]
    return list(zip(nets, nets[1:]))


def end_contact(end):
    """The via1 area over a resistor end, kept in from its edges but never narrower than one cut."""
    inner = end.grown(-END_INSET)
    cut_width, cut_height = VIAS["via1"][2]
    if inner.width < cut_width:
        inner = Box(end.cx - cut_width // 2, inner.y1, end.cx - cut_width // 2 + cut_width, inner.y2)
    if inner.height < cut_height:
        inner = Box(inner.x1, end.cy - cut_height // 2, inner.x2, end.cy - cut_height // 2 + cut_height)
    return inner


def res_array_layout(sizes=ResArraySizes(), cache=None, name="lc_res_array"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    geometry = cell.geometry(sizes.resistor, l=sizes.l)
    pitch = geometry.box.width + SEGMENT_GAP
    roles = ["D"] * sizes.dummies + ["S"] * sizes.count + ["D"] * sizes.dummies
    placed = [cell.place(f"r{role}{index}", sizes.resistor, index * pitch, 0, l=sizes.l)
              for index, role in enumerate(roles)]
    active = [one for one, role in zip(placed, roles) if role == "S"]
    dummies = [one for one, role in zip(placed, roles) if role == "D"]

    # ends: low and high contact of each segment, with metal2 over a cut array
    ends = [one.terminals("ends") for one in active]
    for low, high in ends:
        for end in (low, high):
            cell.contact("via1", end_contact(end))

    if sizes.connection == "parallel":
        low_y, high_y = ends[0][0].cy, ends[0][1].cy
        x1, x2 = ends[0][0].x1, ends[-1][0].x2
        lines = {"B": cell.paint("m2", Box(x1, low_y - END_BUS // 2, x2, low_y + END_BUS // 2)),
                 "A": cell.paint("m2", Box(x1, high_y - END_BUS // 2, x2, high_y + END_BUS // 2))}
        terminals = {net: Box(line.x1, line.y1, line.x1 + 1000, line.y2) for net, line in lines.items()}
    else:
        # a serpentine: each segment joins the next at alternate ends on metal2
        for index in range(sizes.count - 1):
            side = 0 if index % 2 == 0 else 1
            first, second = ends[index][side], ends[index + 1][side]
            cell.paint("m2", Box(first.x1 + 40, first.y1 + 40, second.x2 - 40, second.y2 - 40))
        last = ends[-1][1 if sizes.count % 2 == 0 else 0]
        terminals = {"A": ends[0][1].grown(-40), "B": last.grown(-40)}

    # ring, tied to the dummies at both ends
    inner = cell.extent().grown(RING_CLEARANCE)
    sides = draw_ring(cell, inner, "p")
    for one in dummies:
        for end in one.terminals("ends"):
            toward = inner.x1 if one.x < active[0].x else inner.x2
            cell.paint("m1", Box(min(toward, end.x1), end.y1, max(toward, end.x2), end.y2))

    for net, box in terminals.items():
        cell.port(net, "m2", box)
    cell.port("SUB", "m1", sides[1])
    return cell


def res_array_schematic(sizes=ResArraySizes(), name="lc_res_array"):
    check(sizes)
    circuit = Subckt(name, PORTS)
    for index in range(1, 2 * sizes.dummies + 1):
        circuit.resistor(f"rD{index}", sizes.resistor, "SUB", "SUB", "SUB", sizes.l)
    for index, (first, second) in enumerate(chain(sizes), 1):
        circuit.resistor(f"rS{index}", sizes.resistor, first, second, "SUB", sizes.l)
    return circuit
