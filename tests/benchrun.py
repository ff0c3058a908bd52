import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"


def header(process="tt", temp=27, vdd=1.8, vddio=3.3, rescap="res_typical__cap_typical"):
    """The kit's models at one corner, as signoff includes them."""
    continuous = COMBINED / "continuous"
    lines = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                                           "mismatch_factor=1")]
    lines += [f".include {continuous / name}.spice" for name in (
        f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
        "models_resistors", "models_capacitors")]
    lines += [f".include {COMBINED / f'corners/{process}.spice'}",
              f".include {COMBINED / f'rescap/{rescap}.spice'}",
              f".include {COMBINED / f'rescap/{rescap}__lin.spice'}",
              f".temp {temp}", f".param vdd={vdd}", f".param vddio={vddio}"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, name, text):
    """Run one ngspice deck in tmp_path; its printed figures, and the run's stdout and stderr."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / name).write_text(text)

    # the kit's combined models need HSPICE compatibility, as signoff sets it
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    # signoff gives the decks $ROOT, the project's root, for the node sets that make writes
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "ROOT": str(ROOT)})
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result


def run_bench(tmp_path, bench, models, changes, figure, corner=None):
    """A bench with stand-in cells, at tt unless a header is given, its text changed as given; its figures."""
    text = (ROOT / "benches" / bench).read_text()
    for old, new in (changes or {}).items():
        assert old in text
        text = text.replace(old, new)
    lines = text.splitlines(keepends=True)
    figures, result = run_deck(tmp_path, bench, lines[0] + (corner or header()) + models + "".join(lines[1:]))
    if result.returncode != 0 or figure not in figures:
        pytest.fail(f"the bench {bench} did not run: {result.stderr[-2000:]}")
    return figures
