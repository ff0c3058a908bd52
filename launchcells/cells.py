from . import mirror, pair, rings
from .magic import LayoutError

LAYOUTS = {
    "lc_pair": lambda cache: pair.pair_layout(pair.PairSizes(), cache),
    "lc_mirror_1to10": lambda cache: mirror.mirror_layout(mirror.MirrorSizes(), cache),
    "lc_ring_p": lambda cache: rings.ring_layout("p", rings.RingSizes(), cache),
    "lc_ring_n": lambda cache: rings.ring_layout("n", rings.RingSizes(), cache),
}

SCHEMATICS = {
    "lc_pair": lambda: pair.pair_schematic(pair.PairSizes()),
    "lc_mirror_1to10": lambda: mirror.mirror_schematic(mirror.MirrorSizes()),
    "lc_ring_p": lambda: rings.ring_schematic("p", rings.RingSizes()),
    "lc_ring_n": lambda: rings.ring_schematic("n", rings.RingSizes()),
}


def known(name):
    if name not in LAYOUTS:
        raise LayoutError(f"unknown cell '{name}'; known: {', '.join(sorted(LAYOUTS))}")
    return name
