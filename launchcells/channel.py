from dataclasses import dataclass

from .bias import BiasSizes, bias_schematic
from .gm import GmSizes, gm_schematic
from .magic import LayoutError
from .netlist import Subckt
from .opamp import OpampSizes, Size, mos, opamp_schematic
from .res_array import ResArraySizes, res_array_schematic
from .shifter import THICK, ShifterSizes, shifter_schematic

GAINS = (3, 4, 5)


@dataclass(frozen=True)
class ChannelSizes:
    gm: GmSizes = GmSizes()
    opamp: OpampSizes = OpampSizes()
    bias: BiasSizes = BiasSizes()
    shifter: ShifterSizes = ShifterSizes()
    back_termination: ResArraySizes = ResArraySizes()

    # R_F: equal res_high_po segments from the op amp's output down to the transconductor, with the tap
    # of gain setting G after G segments
    segment: str = "res_high_po_1p41"
    segment_l: float = 2.95
    feedback_cap: float = 13.0

    # gain switches: L of at least 2 um keeps the kit's noise model of a fully-on switch finite
    switch: Size = Size(20, 2)

    # input protection: two pass gates of 60 um for each input, the kit having no model above 100 um
    pass_gate: Size = Size(10, 0.5, 6, m=2)
    bleeder: Size = Size(0.5, 20)


CHANNEL_PORTS = ("VIN", "VOFF", "VOCM", "OUTP", "OUTN", "G3", "G4", "G5", "PD", "AVDD", "DVDD", "VDDIO", "VSS")
SWITCH_L_LEAST = 2


def check(sizes):
    if sizes.switch.l < SWITCH_L_LEAST:
        raise LayoutError(f"the gain switches need L of at least {SWITCH_L_LEAST} um, not {sizes.switch.l} um: "
                          "the kit's noise model of a fully-on nfet_g5v0d10v5 at shorter L returns NaN")


def amplifier(cell, side, positive, negative, sizes, parts):
    """One instrumentation amplifier: transconductor, tapped R_F with its switches, op amp, back-termination."""
    out, bottom, inm = f"o{side}", f"t{side}{GAINS[-1]}", f"inm{side}"
    cell.instance(f"gm{side}", parts["gm"], {"INP": positive, "INN": negative, "OUT": bottom,
                                             "IBIAS": f"igm{side}", "PD": "PD", "AVDD": "AVDD", "VSS": "VSS"})
    cell.instance(f"op{side}", parts["opamp"], {"INP": "VOCM", "INM": inm, "OUT": out, "IBIAS": f"iop{side}",
                                                 "PD": "PD", "AVDD": "AVDD", "VSS": "VSS"})

    # R_F string and C_F across all of it
    nets = [out] + [f"t{side}{index}" for index in range(1, GAINS[-1] + 1)]
    for index, (upper, lower) in enumerate(zip(nets, nets[1:]), start=1):
        cell.resistor(f"rf{side}{index}", sizes.segment, upper, lower, "VSS", sizes.segment_l)
    cell.capacitor(f"cf{side}", "cap_mim_m3_1", bottom, out, sizes.feedback_cap, sizes.feedback_cap)
    for gain in GAINS:
        mos(cell, f"msw{side}{gain}", "n", f"t{side}{gain}", f"sel{gain}", inm, "VSS",
            Size(sizes.switch.w, sizes.switch.l, sizes.switch.nf, sizes.switch.m, THICK["n"]))

    port = "OUTP" if side == "p" else "OUTN"
    cell.instance(f"bt{side}", parts["back_termination"], {"A": out, "B": port, "SUB": "VSS"})


def channel_schematic(sizes=ChannelSizes(), name="lc_channel"):
    check(sizes)
    cell = Subckt(name, CHANNEL_PORTS)
    parts = {"gm": gm_schematic(sizes.gm), "opamp": opamp_schematic(sizes.opamp),
             "back_termination": res_array_schematic(sizes.back_termination)}

    # input protection: the pass gate's gate at AVDD, and a bleeder that holds the inner node when VIN is high
    for port, inner in (("VIN", "vin_i"), ("VOFF", "voff_i")):
        gate = Size(sizes.pass_gate.w, sizes.pass_gate.l, sizes.pass_gate.nf, sizes.pass_gate.m, THICK["n"])
        mos(cell, f"mpass_{port.lower()}", "n", port, "AVDD", inner, "VSS", gate)
        mos(cell, f"mbleed_{port.lower()}", "n", inner, "AVDD", "VSS", "VSS", sizes.bleeder)

    # the two amplifiers, complementary: OUTP rises with VIN - VOFF, OUTN falls
    amplifier(cell, "p", "vin_i", "voff_i", sizes, parts)
    amplifier(cell, "n", "voff_i", "vin_i", sizes, parts)

    cell.instance("bias", bias_schematic(sizes.bias), {"IOPA": "iopp", "IOPB": "iopn", "IGMA": "igmp",
                                                        "IGMB": "igmn", "PD": "PD", "AVDD": "AVDD", "VSS": "VSS"})

    # gain select: each shifter drives the switches of its setting in both amplifiers
    shifter = shifter_schematic(sizes.shifter)
    for gain in GAINS:
        cell.instance(f"ls{gain}", shifter, {"A": f"G{gain}", "Y": f"sel{gain}", "YB": f"selb{gain}",
                                              "DVDD": "DVDD", "VDDIO": "VDDIO", "VSS": "VSS"})
    return cell


PAIR_PORTS = ("VIN1", "VOFF1", "OUTP1", "OUTN1", "VIN2", "VOFF2", "OUTP2", "OUTN2",
              "VOCM", "G3", "G4", "G5", "PD", "AVDD", "DVDD", "VDDIO", "VSS")


def channel_pair_schematic(sizes=ChannelSizes(), name="lc_channel_pair"):
    cell = Subckt(name, PAIR_PORTS)
    channel = channel_schematic(sizes)
    shared = {port: port for port in ("VOCM", "G3", "G4", "G5", "PD", "AVDD", "DVDD", "VDDIO", "VSS")}
    for index in (1, 2):
        own = {port: f"{port}{index}" for port in ("VIN", "VOFF", "OUTP", "OUTN")}
        cell.instance(f"ch{index}", channel, {**shared, **own})
    return cell
