from dataclasses import dataclass

from .bias import BiasSizes, bias_schematic
from .gain import GAINS, GainSizes, gain_schematic
from .gm import GmSizes, gm_schematic
from .netlist import Subckt
from .opamp import OpampSizes, opamp_schematic
from .protect import ProtectSizes, protect_schematic
from .res_array import ResArraySizes, res_array_schematic


@dataclass(frozen=True)
class ChannelSizes:
    gm: GmSizes = GmSizes()
    opamp: OpampSizes = OpampSizes()
    bias: BiasSizes = BiasSizes()
    gain: GainSizes = GainSizes()
    protect: ProtectSizes = ProtectSizes()
    back_termination: ResArraySizes = ResArraySizes()


CHANNEL_PORTS = ("VIN", "VOFF", "VOCM", "OUTP", "OUTN", "G3", "G4", "G5", "PD", "AVDD", "DVDD", "VDDIO", "VSS")


def amplifier(cell, side, positive, negative, parts):
    """One instrumentation amplifier's transconductor, op amp and back-termination; R_F lies in the gain network."""
    out, bottom, inm = f"o{side}", f"t{side}{GAINS[-1]}", f"inm{side}"
    cell.instance(f"gm{side}", parts["gm"], {"INP": positive, "INN": negative, "OUT": bottom,
                                             "IBIAS": f"igm{side}", "PD": "PD", "AVDD": "AVDD", "VSS": "VSS"})
    cell.instance(f"op{side}", parts["opamp"], {"INP": "VOCM", "INM": inm, "OUT": out, "IBIAS": f"iop{side}",
                                                 "PD": "PD", "AVDD": "AVDD", "VSS": "VSS"})
    port = "OUTP" if side == "p" else "OUTN"
    cell.instance(f"bt{side}", parts["back_termination"], {"A": out, "B": port, "SUB": "VSS"})


def channel_schematic(sizes=ChannelSizes(), name="lc_channel"):
    cell = Subckt(name, CHANNEL_PORTS)
    parts = {"gm": gm_schematic(sizes.gm), "opamp": opamp_schematic(sizes.opamp),
             "back_termination": res_array_schematic(sizes.back_termination)}

    cell.instance("protect", protect_schematic(sizes.protect), {"VIN": "VIN", "VOFF": "VOFF", "VIN_I": "vin_i",
                                                                "VOFF_I": "voff_i", "AVDD": "AVDD", "VSS": "VSS"})

    # the two amplifiers, complementary: OUTP rises with VIN - VOFF, OUTN falls
    amplifier(cell, "p", "vin_i", "voff_i", parts)
    amplifier(cell, "n", "voff_i", "vin_i", parts)

    # both R_F strings with their switches, and the shifters of the gain select
    nets = {port: port for port in ("G3", "G4", "G5", "DVDD", "VDDIO", "VSS")}
    for side in "pn":
        nets.update({f"O{side.upper()}": f"o{side}", f"B{side.upper()}": f"t{side}{GAINS[-1]}",
                     f"INM{side.upper()}": f"inm{side}"})
    cell.instance("gain", gain_schematic(sizes.gain), nets)

    cell.instance("bias", bias_schematic(sizes.bias), {"IOPA": "iopp", "IOPB": "iopn", "IGMA": "igmp",
                                                        "IGMB": "igmn", "PD": "PD", "AVDD": "AVDD", "VSS": "VSS"})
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
