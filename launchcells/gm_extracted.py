import argparse
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .analysis import AGREEMENT, LIMITS, AnalysisError, limits, number, read_log, simulate

CONFIG = "signoff/channel.toml"
NETLIST = "build/signoff/channel.sim.gm_alone/netlists/lc_gm.spice"
LEVELS = (0.3, 0.4, 0.5)
DEGENERATION = "sky130_fd_pr__res_high_po"
# the followers' gates of each half, as lc_gm wires its pair
FOLLOWER_GATES = {"sa": "INN", "sb": "INP"}


def base(node):
    """The net of an extracted node: Magic names a net's other pieces NET__something."""
    return node.split("__", 1)[0]


def read_netlist(path):
    """The parasitic resistors (node, node, ohm) and the devices (name, nets, model, params) of an extracted netlist."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"{path}: cannot be read ({error})") from None
    text = re.sub(r"\n\+", " ", text)
    resistors, devices = [], []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        where = f"{path}:{number_of_line}"
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise AnalysisError(f"{where}: a resistor needs two nodes and a value: {line}")
            resistors.append((words[1], words[2], number(words[0], words[3], where)))
        elif words[0][0] in "Xx":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if not models:
                raise AnalysisError(f"{where}: a device without a kit model: {line}")
            model = models[0]
            params = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
            devices.append((words[0], words[1:model], words[model], params))
    if not devices:
        raise AnalysisError(f"{path}: no devices")
    return resistors, devices


def series_resistance(resistors, devices, net):
    """The wiring resistance of net from the followers' sources to R_D's end, in ohm.

    A unit current enters at R_D's end and leaves through the sources of the followers, each taking a share of
    it in proportion to its width, as the signal current does. The drop from R_D's end to the sources' mean,
    weighted alike, is the resistance in series with R_D.
    """
    ends = [nets[index] for _name, nets, model, _params in devices if model.startswith(DEGENERATION)
            for index in (0, 1) if base(nets[index]) == net]
    if len(ends) != 1:
        raise AnalysisError(f"{net}: {len(ends)} ends of R_D on the net, not one")
    gate = FOLLOWER_GATES[net]
    sources = {}
    for name, nets, model, params in devices:
        if "pfet" not in model or len(nets) != 4 or base(nets[1]) != gate:
            continue
        width = number("w", params.get("w", "missing"), name)
        for terminal in (nets[0], nets[2]):
            if base(terminal) == net:
                sources[terminal] = sources.get(terminal, 0) + width
    if not sources:
        raise AnalysisError(f"{net}: no follower with its gate on {gate} has a terminal on the net")

    # the pieces of the net that R_D's end reaches
    pieces = [(a, b, ohm) for a, b, ohm in resistors if base(a) == net or base(b) == net]
    for a, b, ohm in pieces:
        if base(a) != base(b):
            raise AnalysisError(f"{net}: a parasitic resistor joins {a} to {b}, another net")
        if ohm <= 0:
            raise AnalysisError(f"{net}: a parasitic resistor of {ohm} ohm between {a} and {b}")
    reached, frontier = {ends[0]}, [ends[0]]
    while frontier:
        node = frontier.pop()
        for a, b, _ohm in pieces:
            for this, other in ((a, b), (b, a)):
                if this == node and other not in reached:
                    reached.add(other)
                    frontier.append(other)
    apart = sorted(set(sources) - reached)
    if apart:
        raise AnalysisError(f"{net}: the followers' terminals {', '.join(apart[:3])} are not wired to R_D's end")

    nodes = sorted(reached)
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in pieces:
        if a in index and b in index and a != b:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / ohm
            conductance[j, j] += 1 / ohm
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm
    total = sum(sources.values())
    current = np.zeros(len(nodes))
    current[index[ends[0]]] += 1
    for node, width in sources.items():
        current[index[node]] -= width / total

    # R_D's end is the reference
    keep = [position for position in range(len(nodes)) if position != index[ends[0]]]
    if not keep:
        return 0.0
    voltages = np.zeros(len(nodes))
    voltages[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return -sum(width / total * voltages[index[node]] for node, width in sources.items())


def read_transconductance(path):
    """G_m in A/V at each input level of one gm_alone run, from its log."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"{path}: cannot be read ({error})") from None
    found, level = {}, None
    for number_of_line, line in enumerate(lines, 1):
        where = f"{path}:{number_of_line}"
        line = line.strip()
        if line.startswith("Error"):
            raise AnalysisError(f"{where}: ngspice reported {line}")
        heading = re.fullmatch(r"input level ([-+0-9.eE]+) V", line)
        if heading:
            level = number("level", heading.group(1), where)
            continue
        figure = re.fullmatch(r"gm_ms\s*=\s*(\S+)", line)
        if figure:
            if level is None or level in found:
                raise AnalysisError(f"{where}: gm_ms without an input level of its own")
            found[level] = 1e-3 * number("gm_ms", figure.group(1), where)
    if sorted(found) != list(LEVELS):
        raise AnalysisError(f"{path}: G_m at input levels {sorted(found)}, not {list(LEVELS)}")
    return found


def compare(schematic_runs, extracted_runs, netlist, temps, out=print):
    """The hand G_m with the extracted R_D path against the extracted G_m at each corner and level."""
    resistors, devices = read_netlist(netlist)
    series = {net: series_resistance(resistors, devices, net) for net in FOLLOWER_GATES}
    out(f"R_D path wiring from {netlist}: {series['sa']:.2f} ohm on sa, {series['sb']:.2f} ohm on sb")
    out(f"{'corner':8s} {'level':>5s}  {'schematic':>9s}  {'hand':>9s}  {'with wiring':>11s}  {'extracted':>9s}"
        f"  {'error':>7s}")
    failures, worst = [], (0.0, "")
    for corner, temp in temps.items():
        levels = read_log(Path(schematic_runs) / corner / "run.log", temp)
        extracted = read_transconductance(Path(extracted_runs) / corner / "run.log")
        if sorted(level.level for level in levels) != list(LEVELS):
            raise AnalysisError(f"{corner}: the schematic runs give levels {[level.level for level in levels]}")
        for level in levels:
            alone = level.alone
            hand = alone.transconductance()
            wired = replace(alone, rd=alone.rd + series["sa"] + series["sb"]).transconductance()
            measured = extracted[level.level]
            error = wired / measured - 1
            out(f"{corner:8s} {level.level:5.2f}  {1e3 * level.simulated_gm:7.4f}mS  {1e3 * hand:7.4f}mS"
                f"  {1e3 * wired:9.4f}mS  {1e3 * measured:7.4f}mS  {100 * error:+6.2f}%")
            where = f"{corner} at {level.level:.2f} V"
            if abs(error) > abs(worst[0]):
                worst = (error, where)
            if abs(error) > AGREEMENT:
                failures.append(f"{where}: the hand G_m with the extracted R_D path is {100 * error:+.2f} % from "
                                f"the extracted G_m, more than {100 * AGREEMENT:.0f} %")
    out(f"worst agreement: {100 * worst[0]:+.2f} % at {worst[1]}")
    return failures


def simulate_extracted(bench, config=CONFIG):
    """Run a bench on the extracted cells at every corner; the folder of its runs."""
    command = ["signoff", "sim", config, bench, "--samples", "0"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AnalysisError(f"{' '.join(command)}: {error}") from None
    if result.returncode != 0:
        raise AnalysisError(f"{' '.join(command)} failed: {(result.stdout + result.stderr)[-1000:]}")
    return Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.gm_extracted")
    parser.add_argument("--schematic-runs", help="folder of gm_op runs on the schematic; default: run them")
    parser.add_argument("--extracted-runs", help="folder of gm_alone runs on the extracted lc_gm; default: run them")
    parser.add_argument("--netlist", default=NETLIST, help="extracted lc_gm that the runs simulated")
    parser.add_argument("--limits", default=LIMITS)
    arguments = parser.parse_args(argv)
    try:
        temps, _noise_limit = limits(arguments.limits)
        schematic_runs = arguments.schematic_runs or simulate("gm_op")
        extracted_runs = arguments.extracted_runs or simulate_extracted("gm_alone")
        failures = compare(schematic_runs, extracted_runs, arguments.netlist, temps)
    except AnalysisError as error:
        print(f"gm_extracted: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"gm_extracted: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
