from dataclasses import dataclass

from .netlist import Subckt
from .opamp import Size, mos
from .shifter import THICK


@dataclass(frozen=True)
class ProtectSizes:
    # two pass gates of 60 um for each input, the kit having no model above 100 um
    pass_gate: Size = Size(10, 0.5, 6, m=2)
    bleeder: Size = Size(0.5, 20)


PROTECT_PORTS = ("VIN", "VOFF", "VIN_I", "VOFF_I", "AVDD", "VSS")
INPUTS = (("VIN", "VIN_I"), ("VOFF", "VOFF_I"))


def protect_schematic(sizes=ProtectSizes(), name="lc_protect"):
    """The pass gate's gate at AVDD, and a bleeder that holds the inner node when the input is high."""
    cell = Subckt(name, PROTECT_PORTS)
    gate = Size(sizes.pass_gate.w, sizes.pass_gate.l, sizes.pass_gate.nf, sizes.pass_gate.m, THICK["n"])
    for port, inner in INPUTS:
        mos(cell, f"mpass_{port.lower()}", "n", port, "AVDD", inner, "VSS", gate)
        mos(cell, f"mbleed_{port.lower()}", "n", inner, "AVDD", "VSS", "VSS", sizes.bleeder)
    return cell
