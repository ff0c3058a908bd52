from dataclasses import dataclass

from .magic import LayoutError
from .netlist import Subckt


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    nf: int = 1
    m: int = 1
    device: str = ""


THIN = {"p": "pfet_01v8", "n": "nfet_01v8"}


@dataclass(frozen=True)
class OpampSizes:
    # input pair and its tail
    pair: Size = Size(8, 0.15, 4)
    tail: Size = Size(12, 0.7, 8)

    # summing circuit: top sources, PMOS and NMOS cascodes, bottom mirror
    source: Size = Size(13, 0.4, 5, m=2)
    pcascode: Size = Size(12.5, 0.3, 8)
    ncascode: Size = Size(12, 0.25, 4)
    sink: Size = Size(10.4, 0.3, 3)

    # floating sources of both branches
    float_p: Size = Size(10.5, 0.35, 2, device="pfet_01v8_lvt")
    float_n: Size = Size(7.5, 0.25, 2)

    # class-AB output
    out_p: Size = Size(5, 0.35, 10, device="pfet_01v8_lvt")
    # ten fingers, so that each of the five drain straps carries 0.5 mA of the held 2.5 mA
    out_n: Size = Size(3, 0.15, 10)

    # replica diode stacks at the current density of the output and floating devices
    replica_out_p: Size = Size(4.4, 0.35, device="pfet_01v8_lvt")
    replica_out_n: Size = Size(2.64, 0.15)
    replica_float_p: Size = Size(6, 0.35, device="pfet_01v8_lvt")
    replica_float_n: Size = Size(3, 0.25)

    # bias generation from the IBIAS input
    bias_p: Size = Size(2.8, 0.4)
    bias_n: Size = Size(4, 0.7)
    bias_pcascode: Size = Size(2.75, 0.5)
    bias_ncascode: Size = Size(1, 1)
    # sources and sinks that feed the cascode and floating gates' diodes
    bias_p_branch: Size = Size(8.4, 0.4)
    bias_n_branch: Size = Size(12, 0.7)

    # split compensation: square MiM sides in um, from OUT to the PMOS and the NMOS cascode source
    cc1: float = 6.0
    cc2: float = 27.5


OPAMP_PORTS = ("INP", "INM", "OUT", "IBIAS", "PD", "AVDD", "VSS")


def mos(subckt, name, polarity, drain, gate, source, body, size):
    subckt.mosfet(name, size.device or THIN[polarity], drain, gate, source, body, size.w, size.l, size.nf, size.m)


def opamp_schematic(sizes=OpampSizes(), name="lc_opamp"):
    cell = Subckt(name, OPAMP_PORTS)
    pfet, nfet = "p", "n"
    vdd, vss = "AVDD", "VSS"

    # power-down inverter
    mos(cell, "mpdi", pfet, "pdb", "PD", vdd, vdd, Size(1, 0.15))
    mos(cell, "mndi", nfet, "pdb", "PD", vss, vss, Size(0.5, 0.15))

    # bias: IBIAS sets vbp, which feeds the tail, cascode and replica branches
    mos(cell, "mb0", pfet, "IBIAS", "IBIAS", vdd, vdd, sizes.bias_p)
    mos(cell, "mb1", pfet, "vbn", "IBIAS", vdd, vdd, sizes.bias_p)
    mos(cell, "mb2", nfet, "vbn", "vbn", vss, vss, sizes.bias_n)
    mos(cell, "mb3", nfet, "vbpc", "vbn", vss, vss, sizes.bias_n_branch)
    mos(cell, "mb4", pfet, "vbpc", "vbpc", vdd, vdd, sizes.bias_pcascode)
    mos(cell, "mb5", pfet, "vbnc", "IBIAS", vdd, vdd, sizes.bias_p_branch)
    mos(cell, "mb6", nfet, "vbnc", "vbnc", vss, vss, sizes.bias_ncascode)

    # replica stacks of the floating class-AB control
    mos(cell, "mr1", pfet, "rp", "rp", vdd, vdd, sizes.replica_out_p)
    mos(cell, "mr2", pfet, "vfp", "vfp", "rp", vdd, sizes.replica_float_p)
    mos(cell, "mr3", nfet, "vfp", "vbn", vss, vss, sizes.bias_n_branch)
    mos(cell, "mr4", pfet, "vfn", "IBIAS", vdd, vdd, sizes.bias_p_branch)
    mos(cell, "mr5", nfet, "vfn", "vfn", "rn", vss, sizes.replica_float_n)
    mos(cell, "mr6", nfet, "rn", "rn", vss, vss, sizes.replica_out_n)

    # input pair: INM drives the folding node on the left branch, so the output inverts it
    mos(cell, "mt", nfet, "tail", "vbn", vss, vss, sizes.tail)
    mos(cell, "m1", nfet, "fa", "INM", "tail", vss, sizes.pair)
    mos(cell, "m2", nfet, "fb", "INP", "tail", vss, sizes.pair)

    # summing circuit
    mos(cell, "m5", pfet, "fa", "IBIAS", vdd, vdd, sizes.source)
    mos(cell, "m6", pfet, "fb", "IBIAS", vdd, vdd, sizes.source)
    mos(cell, "m7", pfet, "ca", "vbpc", "fa", vdd, sizes.pcascode)
    mos(cell, "m8", pfet, "gp", "vbpc", "fb", vdd, sizes.pcascode)
    mos(cell, "m9", nfet, "sa", "da", vss, vss, sizes.sink)
    mos(cell, "m10", nfet, "sb", "da", vss, vss, sizes.sink)
    mos(cell, "m11", nfet, "da", "vbnc", "sa", vss, sizes.ncascode)
    mos(cell, "m12", nfet, "gn", "vbnc", "sb", vss, sizes.ncascode)

    # floating current source of the left branch and class-AB control of the right
    mos(cell, "mfp", pfet, "da", "vfp", "ca", vdd, sizes.float_p)
    mos(cell, "mfn", nfet, "ca", "vfn", "da", vss, sizes.float_n)
    mos(cell, "mabp", pfet, "gn", "vfp", "gp", vdd, sizes.float_p)
    mos(cell, "mabn", nfet, "gp", "vfn", "gn", vss, sizes.float_n)

    # class-AB output
    mos(cell, "mop", pfet, "OUT", "gp", vdd, vdd, sizes.out_p)
    mos(cell, "mon", nfet, "OUT", "gn", vss, vss, sizes.out_n)

    # split compensation to the low-impedance cascode sources
    cell.capacitor("cc1", "cap_mim_m3_1", "fb", "OUT", sizes.cc1, sizes.cc1)
    cell.capacitor("cc2", "cap_mim_m3_1", "sb", "OUT", sizes.cc2, sizes.cc2)

    # power-down: every bias gate to its rail
    mos(cell, "mpd1", pfet, "IBIAS", "pdb", vdd, vdd, Size(1, 0.15))
    mos(cell, "mpd2", pfet, "vbpc", "pdb", vdd, vdd, Size(1, 0.15))
    mos(cell, "mpd3", pfet, "vfp", "pdb", vdd, vdd, Size(1, 0.15))
    mos(cell, "mpd4", nfet, "vbn", "PD", vss, vss, Size(0.5, 0.15))
    mos(cell, "mpd5", nfet, "vbnc", "PD", vss, vss, Size(0.5, 0.15))
    mos(cell, "mpd6", nfet, "vfn", "PD", vss, vss, Size(0.5, 0.15))
    mos(cell, "mpd7", pfet, "gp", "pdb", vdd, vdd, Size(1, 0.15))
    mos(cell, "mpd8", nfet, "gn", "PD", vss, vss, Size(0.5, 0.15))
    return cell
