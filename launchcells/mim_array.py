from dataclasses import dataclass

from .magic import VIAS, Box, Cell, LayoutError, bounding, generator_params, snap
from .netlist import Subckt
from .rings import RING_CLEARANCE, draw_ring

UNIT_GAP = 1000
# metal5 tracks at the least width and spacing (met5.1, met5.2)
TRACK = 1600
TRACK_SPACING = 1600
# a top plate more than 3 um wide keeps 0.4 um from other metal4 (met4.5b)
METAL4_SPACING = 400
SPINE = 2000
VIA4_PAD = VIAS["via4"][3][0]


@dataclass(frozen=True)
class MimArraySizes:
    w: float = 6.0
    l: float = 6.0
    rows: int = 3
    columns: int = 4
    a_units: int = 4

    @property
    def b_units(self):
        return self.rows * self.columns - self.a_units


PORTS = ("TA", "TB", "BOT", "SUB")


def pattern(sizes):
    """Roles A and B over the core, point-symmetric about its centre so that both centroids lie there."""
    rows, columns, a_units = sizes.rows, sizes.columns, sizes.a_units
    generator_params("cap_mim_m3_1", w=sizes.w, l=sizes.l)
    if any(int(value) != value for value in (rows, columns, a_units)):
        raise LayoutError("rows, columns and A units must be whole numbers")
    if rows < 1 or columns < 1 or not 0 < a_units < rows * columns:
        raise LayoutError(f"a {rows} x {columns} core cannot hold {a_units} A units and at least one B unit")
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, columns - 1 - c)])) for r, c in cells})
    lone = [pair[0] for pair in pairs if pair[0] == pair[1]]
    paired = [pair for pair in pairs if pair[0] != pair[1]]
    if a_units % 2 and not lone:
        raise LayoutError(f"{a_units} A units cannot be placed point-symmetrically in a {rows} x {columns} core")

    # the centre unit, where there is one, takes the odd unit; the pairs are shared out evenly
    roles = {lone[0]: "A" if a_units % 2 else "B"} if lone else {}
    wanted = a_units // 2
    chosen = {int((k + 0.5) * len(paired) / wanted) for k in range(wanted)}
    for index, pair in enumerate(paired):
        for place in pair:
            roles[place] = "A" if index in chosen else "B"
    return [[roles[(r, c)] for c in range(columns)] for r in range(rows)]


def mim_array_layout(sizes=MimArraySizes(), cache=None, name="lc_mim_array"):
    roles = pattern(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    geometry = cell.geometry("cap_mim_m3_1", w=sizes.w, l=sizes.l)
    # each gap between top plates holds one via4 with metal4 spacing to the plates on both sides
    top_height = geometry.terminals["top"][0].height
    pitch_x = geometry.box.width + UNIT_GAP
    pitch_y = max(geometry.box.height + UNIT_GAP, top_height + VIA4_PAD + 2 * METAL4_SPACING,
                  TRACK + TRACK_SPACING)

    # core with a ring of dummy units around it
    units = {}
    for r in range(sizes.rows + 2):
        for c in range(sizes.columns + 2):
            inside = 0 < r <= sizes.rows and 0 < c <= sizes.columns
            role = roles[r - 1][c - 1] if inside else "D"
            units[r, c] = (role, cell.place(f"c{role}_{r}_{c}", "cap_mim_m3_1", c * pitch_x, r * pitch_y,
                                            w=sizes.w, l=sizes.l))

    # one bottom plate under every unit; the dummies' top plates are bridged to it
    plate = cell.paint("m3", bounding(instance.terminals("bottom")[0] for _role, instance in units.values()))
    for role, instance in units.values():
        if role == "D":
            top, strip = instance.terminals("top")[0], instance.terminals("strip")[0]
            cell.paint("m4", Box(top.x1, top.y1, strip.x2, top.y2))

    # Top plates: one metal5 track in each gap between rows, B and A in turn, so that a row reaches A above
    # it and B below it or the other way round. A via4 over the MiM contact would cut it into slivers
    # (via3.1 + 2 * via3.4), so every via lies in a gap and metal4 reaches out to it from its plate.
    left, right = plate.x1 - TRACK - 400 - SPINE, plate.x2 + TRACK + 400 + SPINE
    tracks = {"A": [], "B": []}
    for gap in range(sizes.rows + 1):
        net = "B" if gap % 2 == 0 else "A"
        below, above = units[gap, 1][1].terminals("top")[0], units[gap + 1, 1][1].terminals("top")[0]
        y = snap((below.y2 + above.y1) // 2)
        x1, x2 = (left, plate.x2) if net == "A" else (plate.x1, right)
        tracks[net].append(cell.paint("m5", Box(x1, y - TRACK // 2, x2, y - TRACK // 2 + TRACK)))
        for c in range(1, sizes.columns + 1):
            joined = [instance.terminals("top")[0] for role, instance in (units[gap, c], units[gap + 1, c])
                      if role == net]
            if joined:
                cell.via("via4", joined[0].cx, y)
            for top in joined:
                cell.paint("m4", Box(top.cx - VIA4_PAD // 2, min(y, top.cy), top.cx + VIA4_PAD // 2, max(y, top.cy)))
    spines = {"A": cell.paint("m5", Box(left, tracks["A"][0].y1, left + SPINE, tracks["A"][-1].y2)),
              "B": cell.paint("m5", Box(right - SPINE, tracks["B"][0].y1, right, tracks["B"][-1].y2))}

    inner = cell.extent().grown(RING_CLEARANCE)
    sides = draw_ring(cell, inner, "p")
    cell.port("TA", "m5", spines["A"])
    cell.port("TB", "m5", spines["B"])
    cell.port("BOT", "m3", Box(plate.x1, plate.y1, plate.x1 + 1000, plate.y1 + 1000))
    cell.port("SUB", "m1", sides[1])
    return cell


def mim_array_schematic(sizes=MimArraySizes(), name="lc_mim_array"):
    roles = pattern(sizes)
    circuit = Subckt(name, PORTS, unconnected=("SUB",))
    counts = {}
    for r in range(sizes.rows + 2):
        for c in range(sizes.columns + 2):
            inside = 0 < r <= sizes.rows and 0 < c <= sizes.columns
            role = roles[r - 1][c - 1] if inside else "D"
            counts[role] = counts.get(role, 0) + 1
            top = {"A": "TA", "B": "TB", "D": "BOT"}[role]
            circuit.capacitor(f"c{role}{counts[role]}", "cap_mim_m3_1", top, "BOT", sizes.w, sizes.l)
    return circuit
