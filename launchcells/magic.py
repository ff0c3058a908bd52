import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

KIT = "sky130"
GRID_NM = 5
# the device generators draw about each device's centre, so W and L land on twice the grid
SIZE_GRID_NM = 10
# a .mag file counts in lambda (10 nm) unless its magscale line divides that
LAMBDA_NM = 10
CACHE_VERSION = 2


class LayoutError(ValueError):
    pass


def nm(value):
    """Micrometres to integer nanometres, refusing anything off the manufacturing grid."""
    scaled = round(float(value) * 1000, 6)
    whole = round(scaled)
    if abs(scaled - whole) > 1e-6 or whole % GRID_NM:
        raise LayoutError(f"{value} um is off the {GRID_NM / 1000:g} um grid")
    return whole


def um(value):
    """Integer nanometres as an exact decimal in micrometres."""
    whole, part = divmod(abs(value), 1000)
    return f"{'-' if value < 0 else ''}{whole}.{part:03d}".rstrip("0").rstrip(".")


@dataclass(frozen=True)
class Box:
    """A rectangle in integer nanometres."""

    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for value in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(value, int) or value % GRID_NM:
                raise LayoutError(f"{value} nm is off the {GRID_NM / 1000:g} um grid")
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise LayoutError(f"box {self} has negative size")

    @classmethod
    def um(cls, x1, y1, x2, y2):
        x1, y1, x2, y2 = nm(x1), nm(y1), nm(x2), nm(y2)
        return cls(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return snap((self.x1 + self.x2) // 2)

    @property
    def cy(self):
        return snap((self.y1 + self.y2) // 2)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def overlaps(self, other):
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    def contains(self, other):
        return self.x1 <= other.x1 and self.y1 <= other.y1 and other.x2 <= self.x2 and other.y2 <= self.y2

    def as_list(self):
        return [self.x1, self.y1, self.x2, self.y2]


def snap(value):
    return value - value % GRID_NM


def bounding(boxes):
    boxes = list(boxes)
    if not boxes:
        raise LayoutError("nothing to bound")
    whole = boxes[0]
    for box in boxes[1:]:
        whole = whole.union(box)
    return whole


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    lmin: float
    wmin: float = 0.0
    width: float = 0.0
    largest: float = 0.0
    lmax: float = 0.0
    wmax: float = 0.0
    lmin_reason: str = "the kit minimum"

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


_RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}

# The transistor models are binned on L and on the total width W·nf. The last L bin of the continuous
# library that the benches load ends below 20.2 um, and the kit's ngspice library stops at a total width
# of 100 um. Plain ngspice still finds a bin at exactly 20.2 um, but under signoff's ngbehavior=hsa it
# finds none, so a probe of this limit must run with that setting.
MODEL_LMAX = 20.19
MODEL_WMAX = 100.0

DEVICES = {
    name: Device(name, "mosfet", lmin=lmin, wmin=0.42, lmax=MODEL_LMAX, wmax=MODEL_WMAX)
    for name, lmin in (("nfet_01v8", 0.15), ("pfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35),
                       ("nfet_g5v0d10v5", 0.5), ("pfet_g5v0d10v5", 0.5))
} | {
    "cap_mim_m3_1": Device("cap_mim_m3_1", "capacitor", lmin=2.0, wmin=2.0, largest=30.0),
} | {
    # the generator draws the body 0.16 um shorter than l, and P+poly.1a wants at least 0.35 um of body
    f"res_high_po_{code}": Device(f"res_high_po_{code}", "resistor", lmin=0.51, width=width,
                                  lmin_reason="the least that is drawn clean of P+poly.1a")
    for code, width in _RESISTOR_WIDTHS.items()
}

# generator settings that every instance shares: no device-level guard ring, because rings are drawn per cell
_FIXED = {"mosfet": {"guard": 0}, "resistor": {"guard": 0}, "capacitor": {}}


def device(name):
    if name not in DEVICES:
        raise LayoutError(f"unknown device '{name}'; known: {', '.join(sorted(DEVICES))}")
    return DEVICES[name]


def on_size_grid(name, key, value):
    """A device size in um, refused where the generator would draw it snapped to its 0.01 um grid."""
    scaled = round(float(value) * 1000, 6)
    if abs(scaled - round(scaled)) > 1e-6 or round(scaled) % SIZE_GRID_NM:
        drawn = um(SIZE_GRID_NM * math.floor(scaled / SIZE_GRID_NM + 0.5))
        raise LayoutError(f"{name}: {key} = {value} um is off the generator's {SIZE_GRID_NM / 1000:g} um grid "
                          f"and would be drawn as {drawn} um")
    return round(scaled)


def generator_params(name, **sizes):
    """The generator's parameters for one device, after the kit's and the models' size limits are enforced."""
    kind = device(name)
    if kind.kind == "mosfet":
        allowed = {"w", "l", "nf"}
        w, l, nf = sizes.get("w"), sizes.get("l"), sizes.get("nf", 1)
        if w is None or l is None:
            raise LayoutError(f"{name} needs w and l")
        if int(nf) != nf or nf < 1:
            raise LayoutError(f"{name}: nf = {nf} must be a whole number of at least 1")
        if w < kind.wmin - 1e-9:
            raise LayoutError(f"{name}: w = {w} um is below the kit minimum of {kind.wmin} um")
        if l < kind.lmin - 1e-9:
            raise LayoutError(f"{name}: l = {l} um is below the kit minimum of {kind.lmin} um")
        if l > kind.lmax + 1e-9:
            raise LayoutError(f"{name}: l = {l} um is above the {kind.lmax:g} um that the kit's models cover")
        if w * nf > kind.wmax + 1e-9:
            raise LayoutError(f"{name}: the total width w·nf = {w * nf:g} um is above the {kind.wmax:g} um "
                              "that the kit's models cover")
        params = {"w": um(on_size_grid(name, "w", w)), "l": um(on_size_grid(name, "l", l)), "nf": str(int(nf))}
    elif kind.kind == "resistor":
        allowed = {"l"}
        l = sizes.get("l")
        if l is None:
            raise LayoutError(f"{name} needs l")
        if l < kind.lmin - 1e-9:
            raise LayoutError(f"{name}: l = {l} um is below {kind.lmin_reason}, {kind.lmin} um")
        params = {"l": um(on_size_grid(name, "l", l))}
    else:
        allowed = {"w", "l"}
        w, l = sizes.get("w"), sizes.get("l")
        if w is None or l is None:
            raise LayoutError(f"{name} needs w and l")
        for key, value, least in (("w", w, kind.wmin), ("l", l, kind.lmin)):
            if value < least - 1e-9:
                raise LayoutError(f"{name}: {key} = {value} um is below the kit minimum of {least} um")
            # the generator would clamp a larger size without a word
            if value > kind.largest + 1e-9:
                raise LayoutError(f"{name}: {key} = {value} um is above the generator's largest of {kind.largest} um")
        params = {"w": um(on_size_grid(name, "w", w)), "l": um(on_size_grid(name, "l", l))}
    unknown = set(sizes) - allowed
    if unknown:
        raise LayoutError(f"{name}: unknown size {', '.join(sorted(unknown))}")
    return params | {key: str(value) for key, value in _FIXED[kind.kind].items()}


# reading generated devices back

MAG_LAYERS_M1 = {"metal1", "viali", "via1", "m2contact"}
DIFF_CONTACTS = {"ndiffc", "pdiffc", "mvndiffc", "mvpdiffc"}
DIFFUSIONS = DIFF_CONTACTS | {"ndiff", "pdiff", "mvndiff", "mvpdiff", "nmos", "pmos", "mvnmos", "mvpmos"}


def parse_mag(text):
    """{layer: [Box]} of a .mag file, in nanometres."""
    layers, layer, scale = {}, None, LAMBDA_NM
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            if len(words) != 3:
                raise LayoutError(f"line {number} of the .mag file: bad magscale")
            scale = LAMBDA_NM * int(words[1]) // int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in (None, "checkpaint"):
            if len(words) != 5:
                raise LayoutError(f"line {number} of the .mag file: bad rect")
            x1, y1, x2, y2 = (int(word) * scale for word in words[1:])
            layers.setdefault(layer, []).append(Box(x1, y1, x2, y2))
    return layers


def groups(boxes):
    """Bounding boxes of the connected groups of touching boxes."""
    boxes = list(boxes)
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(boxes):
        for j in range(i):
            if a.touches(boxes[j]):
                parent[root(i)] = root(j)
    merged = {}
    for i, box in enumerate(boxes):
        merged[root(i)] = merged[root(i)].union(box) if root(i) in merged else box
    return list(merged.values())


def terminals_of(kind, layers):
    metal1 = groups(box for layer in MAG_LAYERS_M1 for box in layers.get(layer, []))
    touching = lambda names: [g for g in metal1 if any(g.overlaps(c) for n in names for c in layers.get(n, []))]
    if kind == "mosfet":
        stripes = sorted(touching(DIFF_CONTACTS), key=lambda box: box.x1)
        gates = sorted(touching({"polycont"}), key=lambda box: (box.y1, box.x1))
        diffusion = [box for name in DIFFUSIONS for box in layers.get(name, [])]
        if len(stripes) < 2 or not gates or not diffusion:
            raise LayoutError("the generated transistor has no diffusion stripes or gate contacts on metal1")
        return {"stripes": stripes, "gates": gates, "diffusion": [bounding(diffusion)]}
    if kind == "resistor":
        ends = sorted(touching({"xpolycontact", "xpc"}), key=lambda box: box.y1)
        if len(ends) != 2:
            raise LayoutError(f"the generated resistor has {len(ends)} contact ends on metal1, not 2")
        return {"ends": ends}
    plates = groups(layers.get("metal3", []))
    metal4 = groups(box for layer in ("metal4", "mimcapcontact", "via3") for box in layers.get(layer, []))
    top = [g for g in metal4 if any(g.overlaps(c) for c in layers.get("mimcapcontact", []))]
    strips = [g for g in metal4 if any(g.overlaps(c) for c in layers.get("via3", []))]
    if len(plates) != 1 or len(top) != 1 or len(strips) != 1:
        raise LayoutError("the generated capacitor has not one bottom plate, one top contact and one bottom strip")
    return {"bottom": plates, "top": top, "strip": strips}


@dataclass
class Geometry:
    """A generated device with its outline's lower left corner at the origin."""

    device: str
    params: dict
    box: Box
    terminals: dict

    def payload(self):
        return {
            "version": CACHE_VERSION,
            "device": self.device,
            "params": self.params,
            "box": self.box.as_list(),
            "terminals": {key: [box.as_list() for box in boxes] for key, boxes in self.terminals.items()},
        }

    @staticmethod
    def digest(payload):
        return hashlib.sha256(json.dumps(payload, sort_keys=True).encode()).hexdigest()


def cache_key(name, params):
    return hashlib.sha256(json.dumps([name, params], sort_keys=True).encode()).hexdigest()[:16]


def magicrc():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = Path(root, os.environ.get("PDK", "sky130A"), "libs.tech/magic/sky130A.magicrc")
    if not rc.is_file():
        raise LayoutError(f"Magic's start-up file for sky130 is missing: {rc}")
    return rc


def run_magic(script, folder, log):
    if not shutil.which("magic"):
        raise LayoutError("magic is not on PATH")
    path = Path(folder, "run.tcl")
    path.write_text(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), path.name],
                            cwd=folder, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    Path(log).write_text(result.stdout + result.stderr)
    return result


class DeviceCache:
    """Generated device outlines and terminals, read back from Magic once for each parameter set."""

    def __init__(self, folder="build/devices"):
        self.folder = Path(folder)
        self.runs = 0

    def path(self, name, params):
        return self.folder / f"{name}_{cache_key(name, params)}.json"

    def read(self, path, name, params):
        """The cached geometry, or None where the entry is missing or does not hold together."""
        try:
            entry = json.loads(path.read_text())
            payload = {key: entry[key] for key in ("version", "device", "params", "box", "terminals")}
            if entry["digest"] != Geometry.digest(payload) or payload["version"] != CACHE_VERSION:
                return None
            if payload["device"] != name or payload["params"] != params:
                return None
            terminals = {key: [Box(*box) for box in boxes] for key, boxes in payload["terminals"].items()}
            return Geometry(name, params, Box(*payload["box"]), terminals)
        except (OSError, ValueError, KeyError, TypeError, LayoutError):
            return None

    def get(self, name, params):
        path = self.path(name, params)
        found = self.read(path, name, params)
        if found is None:
            if path.exists():
                print(f"launchcells: rebuilding the unreadable cache entry {path}", file=sys.stderr)
            self.build(name, params, path)
            found = self.read(path, name, params)
            if found is None:
                raise LayoutError(f"the cache entry {path} could not be rebuilt")
        return found

    def build(self, name, params, path):
        self.folder.mkdir(parents=True, exist_ok=True)
        kind = device(name)
        words = " ".join(f"{key} {value}" for key, value in params.items())
        script = (f"load readback\nbox 0 0 0 0\nmagic::gencell sky130::{kind.model} unit {words}\n"
                  "select top cell\nwriteall force\nquit -noprompt\n")
        with tempfile.TemporaryDirectory(dir=self.folder) as folder:
            result = run_magic(script, folder, Path(folder, "magic.log"))
            made = [mag for mag in Path(folder).glob("*.mag") if mag.stem.startswith(kind.model)]
            if result.returncode or len(made) != 1:
                log = Path(folder, "magic.log").read_text()[-2000:]
                raise LayoutError(f"Magic did not generate {name} with {params}:\n{log}")
            text = made[0].read_text()
        self.runs += 1
        layers = parse_mag(text)
        outline = bounding(box for boxes in layers.values() for box in boxes)
        terminals = terminals_of(kind.kind, layers)
        shift = lambda box: box.moved(-outline.x1, -outline.y1)
        geometry = Geometry(name, params, shift(outline), {key: [shift(box) for box in boxes]
                                                           for key, boxes in terminals.items()})
        payload = geometry.payload()
        path.write_text(json.dumps(payload | {"digest": Geometry.digest(payload)}, indent=1) + "\n")


# cells

MAGIC_TYPES = {
    "nwell": "nwell", "li": "locali", "m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4",
    "ptap": "psubdiff", "ntap": "nsubdiff", "ptapc": "psubdiffcont", "ntapc": "nsubdiffcont",
    "mvptap": "mvpsubdiff", "mvntap": "mvnsubdiff", "mvptapc": "mvpsubdiffcont", "mvntapc": "mvnsubdiffcont",
    "m5": "metal5", "mcon": "viali", "via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4",
}
PORT_LAYERS = {"m1", "m2", "m3", "m4", "m5"}

# contact sizes and the pads painted under and over them, each (width, height) in nm
VIAS = {
    "mcon": ("li", "m1", (170, 170), (170, 330), (230, 290)),
    "via1": ("m1", "m2", (260, 260), (320, 320), (320, 320)),
    "via2": ("m2", "m3", (280, 280), (370, 370), (500, 500)),
    "via3": ("m3", "m4", (320, 320), (500, 500), (500, 500)),
    "via4": ("m4", "m5", (1180, 1180), (1180, 1180), (1600, 1600)),
}
# metal around a contact area on each side, enough for every directional enclosure rule
CONTACT_MARGIN = 60


@dataclass
class Instance:
    name: str
    device: str
    params: dict
    x: int
    y: int
    geometry: Geometry

    @property
    def box(self):
        return self.geometry.box.moved(self.x, self.y)

    def terminals(self, key):
        return [box.moved(self.x, self.y) for box in self.geometry.terminals[key]]


@dataclass
class Cell:
    name: str
    kit: str = KIT
    cache: DeviceCache = field(default_factory=DeviceCache)
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    # (kind, inner box, names of the transistors it judged) of each tap ring drawn so far
    rings: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    # (kind, net, layer, size, devices, share) of each wire held by the metal width check
    wires: list = field(default_factory=list)

    def __post_init__(self):
        if self.kit != KIT:
            raise LayoutError(f"kit '{self.kit}' is not supported: launchcells draws for {KIT} only")

    def device(self, name, device_name, x, y, **sizes):
        """Place a generated device with its outline's lower left corner at (x, y) um."""
        return self.place(name, device_name, nm(x), nm(y), **sizes)

    def place(self, name, device_name, x, y, **sizes):
        params = generator_params(device_name, **sizes)
        if any(one.name == name for one in self.instances):
            raise LayoutError(f"{self.name}: instance name {name} is used twice")
        instance = Instance(name, device_name, params, x, y, self.cache.get(device_name, params))
        self.instances.append(instance)
        return instance

    def geometry(self, device_name, **sizes):
        return self.cache.get(device_name, generator_params(device_name, **sizes))

    def wire(self, layer, x1, y1, x2, y2):
        """Paint a rectangle given in um."""
        return self.paint(layer, Box.um(x1, y1, x2, y2))

    def paint(self, layer, box):
        if layer not in MAGIC_TYPES:
            raise LayoutError(f"unknown layer '{layer}'")
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append((layer, box))
        return box

    def via(self, kind, x, y):
        """A contact centred on (x, y) nm with its pads on both layers."""
        below, above, cut, pad_below, pad_above = VIAS[kind]
        self.paint(below, Box.centred(x, y, *pad_below))
        self.paint(above, Box.centred(x, y, *pad_above))
        return self.paint(kind, Box.centred(x, y, *cut))

    def contact(self, kind, box):
        """A contact area over box, which Magic fills with an array of cuts, with metal around it on both layers."""
        below, above, cut = VIAS[kind][:3]
        # Magic paints a contact area too small for one cut without any cut and without a word
        if box.width < cut[0] or box.height < cut[1]:
            raise LayoutError(f"{self.name}: a {kind} contact area of {um(box.width)} by {um(box.height)} um "
                              f"holds no cut of {um(cut[0])} by {um(cut[1])} um")
        self.paint(below, box.grown(CONTACT_MARGIN))
        self.paint(above, box.grown(CONTACT_MARGIN))
        return self.paint(kind, box)

    def port(self, name, layer, box):
        if layer not in PORT_LAYERS:
            raise LayoutError(f"port {name} must be labelled on metal, not {layer}")
        if not any(shape == layer and inside.contains(box) for shape, inside in self.shapes):
            raise LayoutError(f"{self.name}: port {name} is not on drawn {layer}")
        self.ports.append((name, layer, box))

    def label(self, name, layer, box):
        """A label that names an inner net, so that extraction keeps the name and a bench can probe it."""
        if layer not in PORT_LAYERS:
            raise LayoutError(f"label {name} must be on metal, not {layer}")
        if not any(shape == layer and inside.contains(box) for shape, inside in self.shapes):
            raise LayoutError(f"{self.name}: label {name} is not on drawn {layer}")
        self.labels.append((name, layer, box))

    def extent(self):
        return bounding([one.box for one in self.instances] + [box for _layer, box in self.shapes])

    def tcl(self, gds):
        lines = ["drc off", "crashbackups stop", f"load {self.name}", ""]
        lines.append("# devices")
        for one in self.instances:
            words = " ".join(f"{key} {value}" for key, value in one.params.items())
            lines += [f"box {um(one.x)}um {um(one.y)}um {um(one.x)}um {um(one.y)}um",
                      f"magic::gencell sky130::{DEVICES[one.device].model} {one.name} {words}"]
        lines += ["", "# wiring"]
        for layer, box in self.shapes:
            lines += [f"box {' '.join(um(value) + 'um' for value in box.as_list())}", f"paint {MAGIC_TYPES[layer]}"]
        lines += ["", "# ports"]
        for index, (name, layer, box) in enumerate(self.ports, 1):
            lines += [f"box {' '.join(um(value) + 'um' for value in box.as_list())}",
                      f"label {name} c {MAGIC_TYPES[layer]}", f"port make {index}"]
        if self.labels:
            lines += ["", "# inner nets"]
        for name, layer, box in self.labels:
            lines += [f"box {' '.join(um(value) + 'um' for value in box.as_list())}",
                      f"label {name} c {MAGIC_TYPES[layer]}"]
        lines += ["", "select top cell", f"gds write {gds}"]
        # a Tcl error must stop Magic with a failing status, which it does not do by itself
        body = "\n".join(f"    {line}" if line else "" for line in lines)
        return f"if {{[catch {{\n{body}\n}} message]}} {{\n    puts stderr \"launchcells: $message\"\n    exit 1\n}}\nquit -noprompt\n"

    def write(self, path, gds):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.tcl(gds))

    def carry(self, kind, net, layer, size, devices, share=1.0):
        """Record a wire (size: width across the current in nm) or a contact array (size: its cuts) of net.

        The wire carries share of the sum of the currents of devices, the schematic's instance names.
        Nothing is painted.
        """
        layers = PORT_LAYERS if kind == "wire" else set(VIAS) if kind == "cuts" else None
        if layers is None:
            raise LayoutError(f"{self.name}: a carried wire is of kind wire or cuts, not {kind}")
        if layer not in layers:
            raise LayoutError(f"{self.name}: {kind} of {net} on {layer}; known: {', '.join(sorted(layers))}")
        if not isinstance(size, int) or size < 1:
            raise LayoutError(f"{self.name}: {kind} of {net} on {layer} needs a whole positive size, not {size}")
        if not 0 < share <= 1:
            raise LayoutError(f"{self.name}: {kind} of {net} on {layer} carries a share of {share}, not in (0, 1]")
        devices = tuple(name.lower() for name in ([devices] if isinstance(devices, str) else devices))
        if not devices or len(set(devices)) != len(devices):
            raise LayoutError(f"{self.name}: {kind} of {net} on {layer} needs distinct devices, not {devices}")
        self.wires.append((kind, net, layer, size, devices, share))


# Magic's squares-grid rule of each cut layer in the sky130A tech file's GDS output: border, cut and spacing
# in nm; contact() areas are filled by it
CUT_ARRAYS = {"mcon": (0, 170, 190), "via1": (55, 150, 170), "via2": (40, 200, 200), "via3": (60, 200, 200),
              "via4": (190, 800, 800)}


def cuts(kind, box):
    """The number of cuts that Magic writes in a contact area of kind over box."""
    border, cut, spacing = CUT_ARRAYS[kind]
    across = lambda length: max(0, (length - 2 * border + spacing) // (cut + spacing))
    return across(box.width) * across(box.height)
