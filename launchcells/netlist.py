from dataclasses import dataclass, field
from pathlib import Path

from .magic import LayoutError, device, generator_params

KIT_PREFIX = "sky130_fd_pr__"


def number(value):
    return f"{value:.6g}"


@dataclass
class Element:
    name: str
    model: str
    nets: tuple
    params: dict
    cell: object = None

    def line(self):
        words = [f"X{self.name}", *self.nets, self.model]
        words += [f"{key}={number(value)}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Subckt:
    name: str
    ports: tuple
    unconnected: tuple = ()
    elements: list = field(default_factory=list)

    def mosfet(self, name, device_name, drain, gate, source, body, w, l, nf=1, m=1):
        """m devices of nf fingers, each finger w wide; the model takes the total width of one device."""
        if device(device_name).kind != "mosfet":
            raise LayoutError(f"{device_name} is not a transistor")
        generator_params(device_name, w=w, l=l, nf=nf)
        if int(m) != m or m < 1:
            raise LayoutError(f"{name}: the multiplier must be a whole number of at least 1, not {m}")
        self.elements.append(Element(name, KIT_PREFIX + device_name, (drain, gate, source, body),
                                     {"W": w * nf, "L": l, "nf": nf, "m": m}))

    def resistor(self, name, device_name, first, second, body, l):
        if device(device_name).kind != "resistor":
            raise LayoutError(f"{device_name} is not a resistor")
        generator_params(device_name, l=l)
        self.elements.append(Element(name, KIT_PREFIX + device_name, (first, second, body), {"L": l, "mult": 1}))

    def capacitor(self, name, device_name, top, bottom, w, l):
        if device(device_name).kind != "capacitor":
            raise LayoutError(f"{device_name} is not a capacitor")
        generator_params(device_name, w=w, l=l)
        self.elements.append(Element(name, KIT_PREFIX + device_name, (top, bottom), {"W": w, "L": l, "MF": 1}))

    def instance(self, name, cell, nets):
        """An instance of another subcircuit, its nets given by port name."""
        unknown = sorted(set(nets) - set(cell.ports))
        if unknown:
            raise LayoutError(f"{self.name}: {cell.name} has no port {', '.join(unknown)}")
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise LayoutError(f"{self.name}: {name} leaves {cell.name}'s ports {', '.join(missing)} unconnected")
        self.elements.append(Element(name, cell.name, tuple(nets[port] for port in cell.ports), {}, cell))

    def children(self):
        """Every subcircuit below this one, each once, those it uses before itself."""
        found = {}
        for one in self.elements:
            if one.cell is None:
                continue
            for child in [*one.cell.children(), one.cell]:
                if found.setdefault(child.name, child) is not child and found[child.name].body() != child.body():
                    raise LayoutError(f"{self.name}: two different subcircuits are named {child.name}")
        return list(found.values())

    def body(self):
        used = sorted({net for one in self.elements for net in one.nets})
        missing = [port for port in self.ports if port not in used and port not in self.unconnected]
        if not self.elements:
            missing = []
        if missing:
            raise LayoutError(f"{self.name}: ports {', '.join(missing)} connect to nothing")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [one.line() for one in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def spice(self):
        return "".join(child.body() for child in self.children()) + self.body()

    def write(self, path, generator):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(f"* {self.name}: written by {generator} from the cell's sizes; do not edit\n"
                              + self.spice())
