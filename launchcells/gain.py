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

    # C_F split into one square cap_mim_m3_1 across each group of segments between taps, the group ending at the
    # tap of each setting in turn, each side in um; each group's R times C is equal, so that the string is a
    # compensated divider and every tap reaches the output through its own capacitors
    feedback_caps: tuple = (17.26, 30.0, 30.0)

    # gain switches: L of at least 2 um keeps the kit's noise model of a fully-on switch finite
    switch: Size = Size(20, 2)
    shifter: ShifterSizes = ShifterSizes()


GAIN_PORTS = ("OP", "ON", "BP", "BN", "INMP", "INMN", "G3", "G4", "G5", "DVDD", "VDDIO", "VSS")


def check(sizes):
    if len(sizes.feedback_caps) != len(GAINS):
        raise LayoutError(f"C_F needs one capacitor for each of the {len(GAINS)} groups of segments between taps, "
                          f"not {len(sizes.feedback_caps)}")
    if sizes.switch.l < SWITCH_L_LEAST:
        raise LayoutError(f"the gain switches need L of at least {SWITCH_L_LEAST} um, not {sizes.switch.l} um: "
                          "the kit's noise model of a fully-on nfet_g5v0d10v5 at shorter L returns NaN")


def taps(side):
    """The string's nets from the op amp's output end down to the transconductor's."""
    return [f"O{side.upper()}"] + [f"t{side}{index}" for index in range(1, GAINS[-1])] + [f"B{side.upper()}"]


def feedback_groups(sizes):
    """Each capacitor of C_F as (index of its upper net, setting of the tap at its lower end, side in um)."""
    uppers = (0,) + GAINS[:-1]
    return list(zip(uppers, GAINS, sizes.feedback_caps))


def plates(side, upper, gain):
    """The nets of a group's top and bottom plate.

    The bottom plate carries the larger capacitance to the substrate. It lies on the output end, which the op amp
    drives, or else on the group's lower end, so that the tap of setting 3 carries none and only the tap of setting 4
    carries one.
    """
    nets = taps(side)
    if upper == 0:
        return nets[gain], nets[0]
    return nets[upper], nets[gain]


def gain_schematic(sizes=GainSizes(), name="lc_gain"):
    """Both amplifiers' R_F strings with C_F and gain switches, and the level shifters that drive the switches."""
    check(sizes)
    cell = Subckt(name, GAIN_PORTS)
    switch = Size(sizes.switch.w, sizes.switch.l, sizes.switch.nf, sizes.switch.m, THICK["n"])
    for side in SIDES:
        nets = taps(side)
        for index, (upper, lower) in enumerate(zip(nets, nets[1:]), start=1):
            cell.resistor(f"rf{side}{index}", sizes.segment, upper, lower, "VSS", sizes.segment_l)
        for upper, gain, cap in feedback_groups(sizes):
            top, bottom = plates(side, upper, gain)
            cell.capacitor(f"cf{side}{gain}", "cap_mim_m3_1", top, bottom, cap, cap)
        for gain in GAINS:
            mos(cell, f"msw{side}{gain}", "n", nets[gain], f"sel{gain}", f"INM{side.upper()}", "VSS", switch)

    # each shifter drives the switches of its setting in both strings
    shifter = shifter_schematic(sizes.shifter)
    for gain in GAINS:
        cell.instance(f"ls{gain}", shifter, {"A": f"G{gain}", "Y": f"sel{gain}", "YB": f"selb{gain}",
                                              "DVDD": "DVDD", "VDDIO": "VDDIO", "VSS": "VSS"})
    return cell
