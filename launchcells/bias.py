from dataclasses import dataclass, replace

from .netlist import Subckt
from .opamp import Size, mos


@dataclass(frozen=True)
class BiasSizes:
    # beta multiplier: the degenerated device is ratio times the diode
    diode: Size = Size(4, 2)
    ratio: int = 4
    mirror: Size = Size(4, 2)
    resistor: str = "res_high_po_1p41"
    resistor_l: float = 35.5

    # start-up: a long pull-up against the reference's own pull-down, driving one injector
    startup_pullup: Size = Size(0.42, 20)
    startup_sense: Size = Size(1, 1)
    startup_inject: Size = Size(1, 0.5)

    # one sink for each stage at the diode's current, the transconductors' of several units
    output: Size = Size(4, 2)
    gm_units: int = 5

    switch_p: Size = Size(1, 0.15)
    switch_n: Size = Size(0.5, 0.15)


BIAS_OUTPUTS = ("IOPA", "IOPB", "IGMA", "IGMB")
BIAS_PORTS = (*BIAS_OUTPUTS, "PD", "AVDD", "VSS")


def bias_schematic(sizes=BiasSizes(), name="lc_bias"):
    cell = Subckt(name, BIAS_PORTS)
    vdd, vss = "AVDD", "VSS"

    # power-down inverter
    mos(cell, "mpdi", "p", "pdb", "PD", vdd, vdd, sizes.switch_p)
    mos(cell, "mndi", "n", "pdb", "PD", vss, vss, sizes.switch_n)

    # reference loop
    mos(cell, "mp1", "p", "nbias", "pbias", vdd, vdd, sizes.mirror)
    mos(cell, "mp2", "p", "pbias", "pbias", vdd, vdd, sizes.mirror)
    mos(cell, "mn1", "n", "nbias", "nbias", vss, vss, sizes.diode)
    for index in range(1, sizes.ratio + 1):
        mos(cell, f"mn2_{index}", "n", "pbias", "nbias", "rs", vss, sizes.diode)
    cell.resistor("rs", sizes.resistor, "rs", vss, vss, sizes.resistor_l)

    # start-up: kick pulls pbias down while nbias is low, and is released once the loop conducts
    mos(cell, "msu1", "p", "kick", "PD", vdd, vdd, sizes.startup_pullup)
    mos(cell, "msu2", "n", "kick", "nbias", vss, vss, sizes.startup_sense)
    mos(cell, "msu3", "n", "pbias", "kick", vss, vss, sizes.startup_inject)

    # outputs
    for port in BIAS_OUTPUTS:
        units = sizes.gm_units if port.startswith("IGM") else 1
        mos(cell, f"mo_{port.lower()}", "n", port, "nbias", vss, vss, replace(sizes.output, m=units))

    # power-down: both bias gates and the start-up drive to their rails
    mos(cell, "mpd1", "p", "pbias", "pdb", vdd, vdd, sizes.switch_p)
    mos(cell, "mpd2", "n", "nbias", "PD", vss, vss, sizes.switch_n)
    mos(cell, "mpd3", "n", "kick", "PD", vss, vss, sizes.switch_n)
    return cell
