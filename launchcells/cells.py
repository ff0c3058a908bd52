from dataclasses import dataclass
from functools import partial

from . import (bias, bias_layout, channel, gain, gain_layout, gm, gm_layout, mim_array, mirror, opamp, opamp_layout, pair,
               protect, protect_layout, res_array, rings, shifter, sink)
from .magic import LayoutError
from .mim_array import MimArraySizes
from .mirror import MirrorSizes
from .opamp import Size
from .pair import PairSizes
from .res_array import ResArraySizes
from .rings import RingSizes
from .shifter import ShifterSizes


@dataclass(frozen=True)
class Primitive:
    layout: object
    schematic: object
    sizes: object

    def build(self, name, cache):
        return self.layout(self.sizes, cache, name=name)

    def netlist(self, name):
        return self.schematic(self.sizes, name=name)


def pair_cell(sizes):
    return Primitive(pair.pair_layout, pair.pair_schematic, sizes)


def mirror_cell(sizes):
    return Primitive(mirror.mirror_layout, mirror.mirror_schematic, sizes)


def res_array_cell(sizes):
    return Primitive(res_array.res_array_layout, res_array.res_array_schematic, sizes)


def mim_array_cell(sizes):
    return Primitive(mim_array.mim_array_layout, mim_array.mim_array_schematic, sizes)


def shifter_cell(sizes):
    return Primitive(shifter.shifter_layout, shifter.shifter_schematic, sizes)


def ring_cell(kind, sizes):
    return Primitive(partial(rings.ring_layout, kind), partial(rings.ring_schematic, kind), sizes)


CELLS = {
    "lc_pair": pair_cell(PairSizes()),
    "lc_mirror_1to10": mirror_cell(MirrorSizes()),
    "lc_res_array": res_array_cell(ResArraySizes()),
    "lc_mim_array": mim_array_cell(MimArraySizes()),
    "lc_ring_p": ring_cell("p", RingSizes()),
    "lc_ring_n": ring_cell("n", RingSizes()),

    # the sizes that Magic drew for off-grid requests, which are now refused
    "lc_pair_grid_short": pair_cell(PairSizes(w=4.07, l=0.18, nf=4, resistor="res_high_po_1p41", resistor_l=16.09)),
    "lc_pair_grid_wide": pair_cell(PairSizes(w=7.08, l=0.31, nf=6, resistor="res_high_po_1p41", resistor_l=4.83)),
    "lc_mirror_grid": mirror_cell(MirrorSizes(device="nfet_01v8", w=6.45, l=0.19, nf=2)),

    # MiM units near 2.2 um long
    "lc_mim_array_short": mim_array_cell(MimArraySizes(w=5.11, l=2.14, rows=3, columns=3, a_units=2)),
    "lc_mim_array_short_wide": mim_array_cell(MimArraySizes(w=11.26, l=2.4, rows=3, columns=5, a_units=14)),
    "lc_mim_array_short_row": mim_array_cell(MimArraySizes(w=17.41, l=2.18, rows=1, columns=5, a_units=2)),

    # arrays of the narrowest resistor
    "lc_res_array_narrow": res_array_cell(
        ResArraySizes(resistor="res_high_po_0p35", l=13.37, count=10, connection="parallel", dummies=0)),
    "lc_res_array_narrow_dummies": res_array_cell(
        ResArraySizes(resistor="res_high_po_0p35", l=17.66, count=10, connection="parallel", dummies=2)),
    "lc_res_array_narrow_odd": res_array_cell(
        ResArraySizes(resistor="res_high_po_0p35", l=15.85, count=11, connection="parallel", dummies=2)),
    "lc_res_array_narrow_series": res_array_cell(
        ResArraySizes(resistor="res_high_po_0p35", l=28.18, count=9, connection="series", dummies=2)),

    # far edges of the accepted ranges
    "lc_pair_one_finger": pair_cell(
        PairSizes(w=3.5, l=0.15, nf=1, resistor="res_high_po_0p35", resistor_l=0.51)),
    "lc_mirror_thick": mirror_cell(MirrorSizes(device="nfet_g5v0d10v5", w=3.4, l=0.5, nf=1)),
    "lc_res_array_single": res_array_cell(
        ResArraySizes(resistor="res_high_po_0p35", l=0.51, count=1, connection="series", dummies=0)),
    "lc_mim_array_large": mim_array_cell(MimArraySizes(w=30, l=30, rows=1, columns=3, a_units=1)),
    "lc_ring_p_small": ring_cell("p", RingSizes(width=0.27, height=0.52)),
    "lc_ring_n_small": ring_cell("n", RingSizes(width=0.27, height=0.52)),
    "lc_pair_long": pair_cell(PairSizes(w=4, l=20.19, nf=1, resistor="res_high_po_5p73", resistor_l=40)),
    "lc_pair_lvt": pair_cell(PairSizes(device="pfet_01v8_lvt", w=5, l=0.35, nf=2)),
    "lc_mim_array_smallest": mim_array_cell(MimArraySizes(w=2, l=2, rows=2, columns=2, a_units=2)),
    "lc_mim_array_narrow_tall": mim_array_cell(MimArraySizes(w=2, l=30, rows=2, columns=3, a_units=2)),

    # widest fingers that keep every diffusion within reach of the ring's taps
    "lc_pair_wide_fingers": pair_cell(PairSizes(w=9.81, l=0.15, nf=4)),
    "lc_mirror_thick_wide": mirror_cell(MirrorSizes(device="nfet_g5v0d10v5", w=25.56, l=0.5, nf=2)),

    # sensor bias
    "lc_level_shifter": shifter_cell(ShifterSizes()),

    # every device at more than one finger of the narrowest width; the widest pull-down in one finger; the widest
    # fingers that the taps reach across devices of the longest L
    "lc_level_shifter_fingers": shifter_cell(ShifterSizes(inverter_n=Size(0.42, 0.5, 2), inverter_p=Size(0.42, 0.5, 3),
                                                          pulldown=Size(0.42, 0.5, 4), load=Size(0.42, 0.5, 2))),
    "lc_level_shifter_tall": shifter_cell(ShifterSizes(pulldown=Size(100, 0.5, 1))),
    "lc_level_shifter_wide": shifter_cell(ShifterSizes(inverter_p=Size(26.39, 20.19, 2),
                                                       pulldown=Size(26.51, 20.19, 3))),

    # sizes of a random draw that were drawn with errors before each finger was wired
    "lc_level_shifter_draw_1": shifter_cell(ShifterSizes(Size(3.6, 0.82, 3), Size(7.49, 1.44, 1),
                                                         Size(18.21, 1.09, 2), Size(0.95, 0.7, 1))),
    "lc_level_shifter_draw_2": shifter_cell(ShifterSizes(Size(2.32, 1.1, 2), Size(4.31, 1.19, 1),
                                                         Size(12.75, 0.81, 1), Size(2.63, 1.02, 3))),
    "lc_level_shifter_draw_3": shifter_cell(ShifterSizes(Size(1.35, 1.48, 4), Size(2.05, 1.47, 1),
                                                         Size(3.84, 1.29, 4), Size(1.71, 0.66, 1))),
    "lc_level_shifter_draw_4": shifter_cell(ShifterSizes(Size(3.35, 0.6, 4), Size(3.09, 0.54, 1),
                                                         Size(3.98, 1.34, 4), Size(4.24, 0.9, 1))),
    "lc_level_shifter_draw_5": shifter_cell(ShifterSizes(Size(1.81, 1.12, 2), Size(7.89, 1.02, 1),
                                                         Size(4.95, 1.22, 3), Size(1.32, 1.04, 3))),
    "lc_level_shifter_draw_6": shifter_cell(ShifterSizes(Size(0.89, 0.96, 4), Size(2.98, 1.06, 1),
                                                         Size(16.47, 0.75, 3), Size(1.41, 0.55, 2))),
    "lc_sensor_sink": Primitive(sink.sink_layout, sink.sink_schematic, sink.SinkSizes()),

    # channel stages
    "lc_opamp": Primitive(opamp_layout.opamp_layout, opamp.opamp_schematic, opamp.OpampSizes()),
    "lc_bias": Primitive(bias_layout.bias_layout, bias.bias_schematic, bias.BiasSizes()),
    "lc_gm": Primitive(gm_layout.gm_layout, gm.gm_schematic, gm.GmSizes()),
    "lc_protect": Primitive(protect_layout.protect_layout, protect.protect_schematic, protect.ProtectSizes()),
    "lc_gain": Primitive(gain_layout.gain_layout, gain.gain_schematic, gain.GainSizes()),
}


# cells with a schematic and no layout yet
SCHEMATICS = {
    "lc_channel": partial(channel.channel_schematic, channel.ChannelSizes()),
    "lc_channel_pair": partial(channel.channel_pair_schematic, channel.ChannelSizes()),
}


def known(name):
    if name not in CELLS and name not in SCHEMATICS:
        raise LayoutError(f"unknown cell '{name}'; known: {', '.join(sorted([*CELLS, *SCHEMATICS]))}")
    return name


def netlist(name):
    if name in SCHEMATICS:
        return SCHEMATICS[name](name=name)
    return CELLS[known(name)].netlist(name)
