import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
AGREEMENT = 0.05
LOOP_LEAST_DB = 40.0
MODES = ("dm", "cm")
TERMINATION_OHM = 100.0
NOISE_BAND_HZ = (10e3, 100e6)
SETTINGS = (3, 4, 5)
SEGMENTS = 5
BACK_TERMINATION_SEGMENTS = 10
CONFIG = "signoff/channel.toml"
LIMITS = "signoff/channel.limits.toml"


class AnalysisError(ValueError):
    pass


@dataclass
class Half:
    g: float
    gmb: float
    gds: float
    source_gds: float
    cascode_gm: float
    cascode_gmb: float
    cascode_gds: float
    fold_current: float
    sink_gm: float
    sink_gmb: float
    sink_gds: float
    sink_current: float
    sink_resistor_v: float
    mirror_gm: float

    @property
    def fold_input(self):
        return self.cascode_gm + self.cascode_gmb + self.cascode_gds

    @property
    def sink_output(self):
        # a resistor-degenerated sink: its g_ds divided by 1 + (g_m + g_mb + g_ds) R_s
        resistance = self.sink_resistor_v / self.sink_current
        return self.sink_gds / (1 + (self.sink_gm + self.sink_gmb + self.sink_gds) * resistance)

    @property
    def k(self):
        return self.fold_input / (self.fold_input + self.sink_output)

    @property
    def drain_feedback(self):
        # the follower's drain sits on the fold node, whose impedance is not small beside 1/g_ds
        return 1 + self.gds / (self.fold_input + self.sink_output)


@dataclass
class Resistor:
    head: float
    body: float
    tc1: float
    tc2: float
    tnom: float

    def at(self, temp):
        # the model gives the body's resistance at tnom; the head has no temperature coefficient
        rise = temp - self.tnom
        return self.head + self.body * (1 + self.tc1 * rise + self.tc2 * rise * rise)


@dataclass
class Amplifier:
    a: Half
    b: Half
    rd: float
    rf_segments: list
    bt_segments: list

    def rf(self, setting):
        return sum(self.rf_segments[:setting])

    @property
    def back_termination(self):
        return 1 / sum(1 / one for one in self.bt_segments)

    def transconductance(self):
        """Current drawn from OUT per volt of INP - INN, from both halves solved together."""
        halves = (self.a, self.b)
        gates = (-0.5, 0.5)

        # unknowns: the two source voltages; each drain current is (g' v_s - g v_g) / (1 + g_ds z)
        matrix = np.zeros((2, 2))
        right = np.zeros(2)
        for row, (half, gate) in enumerate(zip(halves, gates)):
            scale = half.drain_feedback
            matrix[row, row] += (half.g + half.gmb + half.gds) / scale + half.source_gds
            right[row] += half.g * gate / scale
            other = 1 - row
            matrix[row, row] += 1 / self.rd
            matrix[row, other] -= 1 / self.rd
        sources = np.linalg.solve(matrix, right)
        drains = [((half.g + half.gmb + half.gds) * source - half.g * gate) / half.drain_feedback
                  for half, source, gate in zip(halves, sources, gates)]

        # half A's fold current reaches OUT through the mirror, half B's directly, in the other sense
        mirror = self.b.mirror_gm / self.a.mirror_gm
        return self.a.k * mirror * drains[0] - self.b.k * drains[1]

    def plan_formula(self):
        """The plan's expression with the two halves averaged, for comparison."""
        g = (self.a.g + self.b.g) / 2
        total = (self.a.g + self.a.gmb + self.a.gds + self.b.g + self.b.gmb + self.b.gds) / 2
        k = (self.a.k + self.b.k) / 2
        return k * 2 * g / (total * self.rd + 2)


@dataclass
class Level:
    level: float
    simulated: dict
    amplifiers: dict
    pass_gds: tuple
    alone: Amplifier
    simulated_gm: float

    def gain(self, setting, plan=False, loop=None):
        """The far-end gain; with the loop gain T in place, the transresistance falls by |T / (1 + T)|."""
        p, n = self.amplifiers["p"], self.amplifiers["n"]
        if plan:
            driven = p.plan_formula() * p.rf(setting) + n.plan_formula() * n.rf(setting)
        else:
            driven = p.transconductance() * p.rf(setting) + n.transconductance() * n.rf(setting)
        closed = 1.0 if loop is None else abs(loop / (1 + loop))
        return closed * driven * TERMINATION_OHM / (TERMINATION_OHM + p.back_termination + n.back_termination)


FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
RESISTORS = {"rd": 1, "rf": SEGMENTS, "bt": BACK_TERMINATION_SEGMENTS}

# the bench's instance paths of the two transconductors and of the one it runs alone
SIDES = {"xdut.xgmp": "p", "xdut.xgmn": "n", "xalone": "alone"}


def number(name, text, where):
    try:
        value = float(text)
    except ValueError:
        raise AnalysisError(f"{where}: {name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise AnalysisError(f"{where}: {name} is {text}")
    return value


def read_log(path, temp):
    """The levels of one gm_op run at temp (C), from its log; anything missing or unreadable is an error."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"{path}: cannot be read ({error})") from None
    errors = [line.strip() for line in lines if line.lstrip().startswith("Error")]
    if errors:
        raise AnalysisError(f"{path}: ngspice reported {errors[0]}")

    levels, level, section = [], None, None
    for number_of_line, line in enumerate(lines, 1):
        where = f"{path}:{number_of_line}"
        line = line.strip()
        heading = re.fullmatch(r"input level ([-+0-9.eE]+) V", line)
        if heading:
            level = {"level": number("level", heading.group(1), where), "values": {}, "lists": {}}
            levels.append(level)
            section = "level"
            continue
        if line == "input window top":
            level, section = None, None
            continue
        for pattern, name in ((r"half (\S+) ([ab])", "half"), (r"resistors (\S+)", "resistors"),
                              (r"segments ([pn])", "segments"), (r"pass gates", "pass")):
            found = re.fullmatch(pattern, line)
            if found:
                if level is None:
                    raise AnalysisError(f"{where}: '{line}' comes before any input level")
                groups = tuple(SIDES.get(one, one) for one in found.groups())
                section = (name, *groups)
                break
        else:
            figure = FIGURE.match(line)
            if not figure or level is None:
                continue
            name, value = figure.group(1), number(figure.group(1), figure.group(2), where)
            key = (section, name) if isinstance(section, tuple) else name
            listed = isinstance(section, tuple) and section[0] in ("resistors", "segments")
            if listed and name.split("_")[0] in RESISTORS:
                level["lists"].setdefault(key, []).append(value)
            elif key in level["values"]:
                raise AnalysisError(f"{where}: {name} is given twice")
            else:
                level["values"][key] = value
    if not levels:
        raise AnalysisError(f"{path}: no input level was found")
    return [build_level(one, path, temp) for one in levels]


def resistors(lists, section, kind, where, temp):
    """The resistances of one kind of resistor in a section, at temp."""
    values = {part: lists.get((section, f"{kind}_{part}"), []) for part in ("head", "body", "tc1", "tc2", "tnom")}
    counts = {len(one) for one in values.values()}
    if counts != {RESISTORS[kind]}:
        given = ", ".join(f"{len(one)} {kind}_{part}" for part, one in values.items())
        raise AnalysisError(f"{where}: side {section[1]} gives {given}, not {RESISTORS[kind]} of each")
    return [Resistor(*parts).at(temp) for parts in zip(*values.values())]


def build_level(raw, path, temp):
    values, lists = raw["values"], raw["lists"]
    where = f"{path}, input level {raw['level']} V"

    def take(key):
        if key not in values:
            raise AnalysisError(f"{where}: {key if isinstance(key, str) else key[-1]} is missing "
                                f"{'' if isinstance(key, str) else 'from ' + ' '.join(key[0])}")
        return values[key]

    amplifiers = {}
    for side in ("p", "n", "alone"):
        halves = {half: Half(**{field.name: take((("half", side, half), field.name)) for field in fields(Half)})
                  for half in "ab"}
        rd = resistors(lists, ("resistors", side), "rd", where, temp)[0]
        if side == "alone":
            amplifiers[side] = Amplifier(halves["a"], halves["b"], rd, [], [])
            continue
        section = ("segments", side)
        amplifiers[side] = Amplifier(halves["a"], halves["b"], rd, resistors(lists, section, "rf", where, temp),
                                     resistors(lists, section, "bt", where, temp))
    simulated = {setting: take(f"simulated_{setting}") for setting in SETTINGS}
    pass_gds = (take((("pass",), "pass_vin_gds")), take((("pass",), "pass_voff_gds")))
    alone = amplifiers.pop("alone")
    return Level(raw["level"], simulated, amplifiers, pass_gds, alone, take("simulated_gm"))


def run_text(path):
    """The text of a run's log; an unreadable log or one in which ngspice reported an error is refused."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"{path}: cannot be read ({error})") from None
    if re.search(r"^\s*Error", text, re.MULTILINE):
        raise AnalysisError(f"{path}: ngspice reported an error")
    return text


def read_noise(path):
    """The largest input-referred noise that a noise run printed, in uV."""
    text = run_text(path)
    values = [number("noise_uv", one, path) for one in re.findall(r"^noise_uv\s*=\s*(\S+)$", text, re.MULTILINE)]
    if len(values) != len(SETTINGS):
        raise AnalysisError(f"{path}: {len(values)} noise figures, not one for each of {len(SETTINGS)} settings")
    return max(values)


def read_loop(path):
    """The loop gains in place at 100 kHz, {(mode, setting): complex}, from one loop run's log."""
    text = run_text(path)
    loops = {}
    for mode in MODES:
        for setting in SETTINGS:
            parts = []
            for kind in ("db", "deg"):
                name = f"loop_{mode}_{kind}_{setting}"
                found = re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.MULTILINE)
                if len(found) != 1:
                    raise AnalysisError(f"{path}: {name} is given {len(found)} times, not once")
                parts.append(number(name, found[0], path))
            decibels, degrees = parts
            loops[mode, setting] = 10 ** (decibels / 20) * complex(math.cos(math.radians(degrees)),
                                                                  math.sin(math.radians(degrees)))
    return loops


def pass_gate_noise_uv(gds, temp):
    """4kT/g_ds of both pass gates over the noise band; the kit reports their noise low."""
    density = 4 * BOLTZMANN * (temp + CELSIUS) * sum(1 / one for one in gds)
    return 1e6 * math.sqrt(density * (NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0]))


@dataclass
class Result:
    corner: str
    worst_error: float
    worst_at: str
    noise_uv: float
    pass_noise_uv: float
    plan_error: float
    alone_error: float
    loop_db: float
    loop_at: str

    @property
    def total_noise_uv(self):
        return math.hypot(self.noise_uv, self.pass_noise_uv)


def judge(corner, levels, noise_uv, temp, loops, out=print):
    worst, worst_at, plan_worst, alone_worst = 0.0, "", 0.0, 0.0
    for level in levels:
        # the transconductor alone, its G_m against the same analysis
        hand_gm = level.alone.transconductance()
        alone = hand_gm / level.simulated_gm - 1
        out(f"  {corner:8s} {level.level:4.2f} V  transconductor alone: hand {1e3 * hand_gm:.4f} mS"
            f"  simulated {1e3 * level.simulated_gm:.4f} mS  {100 * alone:+6.2f} %")
        alone_worst = max(alone_worst, alone, key=abs)
        for setting in SETTINGS:
            # the two op amps move in antiphase, so the differential loop sets the gain
            hand, simulated = level.gain(setting, loop=loops["dm", setting]), level.simulated[setting]
            error = hand / simulated - 1

            # the plan's expression in place of the solved transconductance, reported and not judged
            plan = level.gain(setting, plan=True) / simulated - 1
            out(f"  {corner:8s} {level.level:4.2f} V  gain {setting}: hand {hand:6.3f}  simulated "
                f"{simulated:6.3f}  {100 * error:+6.2f} %   plan's formula {100 * plan:+6.2f} %")
            if abs(error) > abs(worst):
                worst, worst_at = error, f"{level.level:.2f} V, gain setting {setting}"
            plan_worst = max(plan_worst, plan, key=abs)
    noisiest = max(pass_gate_noise_uv(level.pass_gds, temp) for level in levels)
    least = min(loops, key=lambda key: abs(loops[key]))
    loop_db = 20 * math.log10(abs(loops[least]))
    return Result(corner, worst, worst_at, noise_uv, noisiest, plan_worst, alone_worst, loop_db,
                  f"{'differential' if least[0] == 'dm' else 'common'} mode, gain setting {least[1]}")


def limits(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"{path}: cannot be read ({error})") from None
    temps = {corner["name"]: corner["temp"] for corner in table.get("corner", [])}
    noise = [row["max"] for row in table.get("spec", []) if row.get("name") == "noise"]
    if not temps or len(noise) != 1:
        raise AnalysisError(f"{path}: no corners or no single noise row")
    return temps, noise[0]


def simulate(bench, config=CONFIG):
    """Run a bench on the schematic at every corner with signoff sim; the folder of its runs."""
    command = ["signoff", "sim", config, bench, "--schematic", "--samples", "0"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AnalysisError(f"{' '.join(command)}: {error}") from None
    if result.returncode != 0:
        raise AnalysisError(f"{' '.join(command)} failed: {(result.stdout + result.stderr)[-1000:]}")
    return Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench


def analyse(gm_runs, noise_runs, loop_runs, temps, noise_limit, out=print):
    """Every corner's hand gain against its simulated gain, its noise with the pass gates' added, and its
    least loop gain in place."""
    results = []
    out("hand analysis of gain against the simulated gain at 100 kHz")
    for corner, temp in temps.items():
        levels = read_log(Path(gm_runs) / corner / "run.log", temp)
        noise = read_noise(Path(noise_runs) / corner / "run.log")
        loops = read_loop(Path(loop_runs) / corner / "run.log")
        results.append(judge(corner, levels, noise, temp, loops, out))

    out("")
    out(f"{'corner':8s} {'worst gain error':>17s}  {'noise':>9s}  {'pass gates':>10s}  {'sum':>9s}"
        f"  {'plan formula':>12s}  {'alone':>8s}  {'least loop gain':>15s}")
    failures = []
    for one in results:
        out(f"{one.corner:8s} {100 * one.worst_error:+15.2f} %  {one.noise_uv:6.1f} uV  {one.pass_noise_uv:7.1f} uV"
            f"  {one.total_noise_uv:6.1f} uV  {100 * one.plan_error:+10.2f} %  {100 * one.alone_error:+6.2f} %"
            f"  {one.loop_db:12.2f} dB")
        if one.loop_db < LOOP_LEAST_DB:
            failures.append(f"{one.corner}: loop gain in place at 100 kHz is {one.loop_db:.2f} dB at {one.loop_at}, "
                            f"under {LOOP_LEAST_DB:.0f} dB")
        if abs(one.worst_error) > AGREEMENT:
            failures.append(f"{one.corner}: hand analysis {100 * one.worst_error:+.2f} % from the simulated gain at "
                            f"{one.worst_at}, more than {100 * AGREEMENT:.0f} %")
        if one.total_noise_uv > noise_limit:
            failures.append(f"{one.corner}: noise with the pass gates' 4kT/g_ds is {one.total_noise_uv:.1f} uV, "
                            f"over {noise_limit} uV")
    worst = max(results, key=lambda one: abs(one.worst_error))
    out(f"worst agreement: {100 * worst.worst_error:+.2f} % at {worst.corner}, {worst.worst_at}")
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.analysis")
    parser.add_argument("--gm-runs", help="folder of gm_op runs, one subfolder a corner; default: run them")
    parser.add_argument("--noise-runs", help="folder of noise runs, one subfolder a corner; default: run them")
    parser.add_argument("--loop-runs", help="folder of loop runs, one subfolder a corner; default: run them")
    parser.add_argument("--limits", default=LIMITS)
    arguments = parser.parse_args(argv)
    try:
        temps, noise_limit = limits(arguments.limits)
        gm_runs = arguments.gm_runs or simulate("gm_op")
        noise_runs = arguments.noise_runs or simulate("noise")
        loop_runs = arguments.loop_runs or simulate("loop")
        _results, failures = analyse(gm_runs, noise_runs, loop_runs, temps, noise_limit)
    except AnalysisError as error:
        print(f"analysis: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"analysis: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
