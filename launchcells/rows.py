from dataclasses import dataclass

from .magic import Box, LayoutError, bounding

# unit frames: gate bars joined by a rail on each side of the fingers
RAIL = 200
RAIL_CLEARANCE = 200
UNIT_GAP = 400
STUB = 300
BUS_SPACING = 300


@dataclass
class Unit:
    role: str
    instance: object
    frame: Box
    top: Box = None
    bottom: Box = None

    @property
    def stripes(self):
        return self.instance.terminals("stripes")

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]


def place_row(cell, prefix, roles, device_name, w, l, nf, x, y):
    """Units side by side from (x, y) nm, each framed; dummies (role D) are covered whole in metal1."""
    geometry = cell.geometry(device_name, w=w, l=l, nf=nf)
    stripes = geometry.terminals["stripes"]
    if len(stripes) != nf + 1:
        raise LayoutError(f"{device_name} with nf = {nf} came back with {len(stripes)} diffusion stripes")
    margin = RAIL_CLEARANCE + RAIL
    units, counts = [], {}
    for role in roles:
        counts[role] = counts.get(role, 0) + 1
        instance = cell.place(f"{prefix}{role}{counts[role]}", device_name, x + margin - stripes[0].x1, y,
                              w=w, l=l, nf=nf)
        units.append(frame_unit(cell, role, instance))
        x = units[-1].frame.x2 + UNIT_GAP
    return units


def frame_unit(cell, role, instance):
    stripes = instance.terminals("stripes")
    pads = instance.terminals("gates")
    middle = instance.box.cy
    x1 = stripes[0].x1 - RAIL_CLEARANCE - RAIL
    x2 = stripes[-1].x2 + RAIL_CLEARANCE + RAIL
    bars = {}
    for side, chosen in (("top", [p for p in pads if p.cy > middle]), ("bottom", [p for p in pads if p.cy <= middle])):
        if chosen:
            bars[side] = Box(x1, min(p.y1 for p in chosen), x2, max(p.y2 for p in chosen))
    frame = bounding([Box(x1, stripes[0].y1, x2, stripes[0].y2), *bars.values()])
    if role == "D":
        cell.paint("m1", frame)
    else:
        for bar in bars.values():
            cell.paint("m1", bar)
        if len(bars) == 2:
            for rail_x in (x1, x2 - RAIL):
                cell.paint("m1", Box(rail_x, frame.y1, rail_x + RAIL, frame.y2))
    return Unit(role, instance, frame, bars.get("top"), bars.get("bottom"))


def stack_buses(top, names, heights, bottom_limit):
    """Centre lines of buses stacked downwards from top, or an error where they run below bottom_limit."""
    centres, y = {}, top
    for name, height in zip(names, heights):
        centres[name] = y - height // 2
        y -= height + BUS_SPACING
    if y + BUS_SPACING < bottom_limit:
        raise LayoutError(f"the fingers are too short for the buses {', '.join(names)}")
    return centres


def bus(cell, y, height, x1, x2):
    return cell.paint("m2", Box(x1, y - height // 2, x2, y - height // 2 + height))


def drop(cell, stripe, line):
    cell.via("via1", stripe.cx, line.cy)


def stub(cell, bar, line, x=None):
    """A metal1 stub from a gate bar to a bus above or below it, with its via."""
    x = bar.cx if x is None else x
    y1, y2 = sorted((bar.cy, line.cy))
    cell.paint("m1", Box(x - STUB // 2, y1, x - STUB // 2 + STUB, y2))
    cell.via("via1", x, line.cy)
