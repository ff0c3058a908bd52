from dataclasses import dataclass

from .magic import LayoutError
from .netlist import Subckt
from .opamp import Size, mos
from .shifter import THICK, ShifterSizes, shifter_schematic

GAINS = (3, 4, 5)
SIDES = ("p", "n")
SWITCH_L_LEAST = 2


@dataclass(frozen=True)
class GainSizes:
    # R_F: equal res_high_po segments from the op amp's output down to the transconductor, with the tap
    # of gain setting G after G segments
    segment: str = "res_high_po_1p41"
    segment_l: float = 2.95
    feedback_cap: float = 13.0

    # gain switches: L of at least 2 um keeps the kit's noise model of a fully-on switch finite
    switch: Size = Size(20, 2)
    shifter: ShifterSizes = ShifterSizes()


GAIN_PORTS = ("OP", "ON", "BP", "BN", "INMP", "INMN", "G3", "G4", "G5", "DVDD", "VDDIO", "VSS")


def check(sizes):
    if sizes.switch.l < SWITCH_L_LEAST:
        raise LayoutError(f"the gain switches need L of at least {SWITCH_L_LEAST} um, not {sizes.switch.l} um: "
                          "the kit's noise model of a fully-on nfet_g5v0d10v5 at shorter L returns NaN")


def taps(side):
    """The string's nets from the op amp's output end down to the transconductor's."""
    return [f"O{side.upper()}"] + [f"t{side}{index}" for index in range(1, GAINS[-1])] + [f"B{side.upper()}"]


def gain_schematic(sizes=GainSizes(), name="lc_gain"):
    """Both amplifiers' R_F strings with C_F and gain switches, and the level shifters that drive the switches."""
    check(sizes)
    cell = Subckt(name, GAIN_PORTS)
    switch = Size(sizes.switch.w, sizes.switch.l, sizes.switch.nf, sizes.switch.m, THICK["n"])
    for side in SIDES:
        nets = taps(side)
        for index, (upper, lower) in enumerate(zip(nets, nets[1:]), start=1):
            cell.resistor(f"rf{side}{index}", sizes.segment, upper, lower, "VSS", sizes.segment_l)
        cell.capacitor(f"cf{side}", "cap_mim_m3_1", nets[-1], nets[0], sizes.feedback_cap, sizes.feedback_cap)
        for gain in GAINS:
            mos(cell, f"msw{side}{gain}", "n", nets[gain], f"sel{gain}", f"INM{side.upper()}", "VSS", switch)

    # each shifter drives the switches of its setting in both strings
    shifter = shifter_schematic(sizes.shifter)
    for gain in GAINS:
        cell.instance(f"ls{gain}", shifter, {"A": f"G{gain}", "Y": f"sel{gain}", "YB": f"selb{gain}",
                                              "DVDD": "DVDD", "VDDIO": "VDDIO", "VSS": "VSS"})
    return cell
