import collections
import math
import re
import sys
from pathlib import Path

PARTS = (("xgm", "transconductors"), ("xop", "op_amps"), ("xrf", "feedback"), ("xcf", "feedback"),
         ("xmsw", "switches"), ("xmpass", "pass_gates"), ("xmbleed", "bleeders"), ("xbias", "bias"),
         ("xbt", "back_terminations"), ("xls", "shifters"))

# the input protection and the gain network are cells of their own, whose parts are labelled one level down
CONTAINERS = ("xprotect", "xgain")

# each device's noise is listed once in total and again by mechanism; only the totals are summed
MECHANISM = re.compile(r"\.(id|1overf|rd|rs|rg|sid|corl)$|_(thermal|flicker)$")


def main(folder):
    values = {}
    for line in (Path(folder) / "noise_parts.txt").read_text().splitlines():
        found = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    if "onoise_total" not in values or "gain" not in values:
        sys.exit("noise_parts: the run printed no onoise_total or gain")

    powers = collections.defaultdict(float)
    for name, value in values.items():
        if not name.startswith("onoise_") or name == "onoise_total" or MECHANISM.search(name):
            continue
        parts = name[len("onoise_"):].split(".")
        if "xdut" not in parts:
            continue
        level = parts.index("xdut") + 1
        if parts[level] in CONTAINERS and level + 1 < len(parts):
            level += 1
        instance = parts[level]
        label = next((label for prefix, label in PARTS if instance.startswith(prefix)), None)
        if label is None:
            sys.exit(f"noise_parts: {name} belongs to no known part")
        powers[label] += value * value

    # the parts together must give the total that the run integrated
    total = math.sqrt(sum(powers.values()))
    if not math.isclose(total, values["onoise_total"], rel_tol=0.02):
        sys.exit(f"noise_parts: the parts give {total:.4g} V, the run {values['onoise_total']:.4g} V")
    for label, power in sorted(powers.items(), key=lambda item: -item[1]):
        print(f"{label}_uv = {1e6 * math.sqrt(power) / values['gain']:.4g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
