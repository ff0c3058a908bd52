from . import mim_array, mirror, pair, res_array, rings
from .magic import LayoutError

LAYOUTS = {
    "lc_pair": lambda cache: pair.pair_layout(pair.PairSizes(), cache),
    "lc_mirror_1to10": lambda cache: mirror.mirror_layout(mirror.MirrorSizes(), cache),
    "lc_ring_p": lambda cache: rings.ring_layout("p", rings.RingSizes(), cache),
    "lc_ring_n": lambda cache: rings.ring_layout("n", rings.RingSizes(), cache),
    "lc_res_array": lambda cache: res_array.res_array_layout(res_array.ResArraySizes(), cache),
    "lc_mim_array": lambda cache: mim_array.mim_array_layout(mim_array.MimArraySizes(), cache),
}

SCHEMATICS = {
    "lc_pair": lambda: pair.pair_schematic(pair.PairSizes()),
    "lc_mirror_1to10": lambda: mirror.mirror_schematic(mirror.MirrorSizes()),
    "lc_ring_p": lambda: rings.ring_schematic("p", rings.RingSizes()),
    "lc_ring_n": lambda: rings.ring_schematic("n", rings.RingSizes()),
    "lc_res_array": lambda: res_array.res_array_schematic(res_array.ResArraySizes()),
    "lc_mim_array": lambda: mim_array.mim_array_schematic(mim_array.MimArraySizes()),
}


def known(name):
    if name not in LAYOUTS:
        raise LayoutError(f"unknown cell '{name}'; known: {', '.join(sorted(LAYOUTS))}")
    return name
