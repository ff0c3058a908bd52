import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_parts.py"


def run(tmp_path, lines):
    (tmp_path / "noise_parts.txt").write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_parts_by_hand(tmp_path):
    # 3 and 4 uV-V of output noise in two parts, 5 in all, over a gain of 2; mechanism lines are not summed
    result = run(tmp_path, ["gain = 2", "onoise_total = 5e-6",
                            "onoise_m.xdut.xgmp.xmsa.msky130_fd_pr__pfet_01v8 = 3e-6",
                            "onoise_m.xdut.xgmp.xmsa.msky130_fd_pr__pfet_01v8.id = 3e-6",
                            "onoise_m.xdut.xopn.xm1.msky130_fd_pr__nfet_01v8 = 4e-6",
                            "onoise_m.xdut.xopn.xm1.msky130_fd_pr__nfet_01v8.1overf = 1e-6"])
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"op_amps_uv": 2.0, "transconductors_uv": 1.5}


def test_parts_inside_the_protection_and_gain_cells(tmp_path):
    # 6 and 8 uV of output noise, 10 in all, over a gain of 2
    result = run(tmp_path, ["gain = 2", "onoise_total = 10e-6",
                            "onoise_r.xdut.xgain.xrfp1.x0.rbody = 6e-6",
                            "onoise_m.xdut.xprotect.xmpass_vin.msky130_fd_pr__nfet_g5v0d10v5 = 8e-6"])
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"pass_gates_uv": 4.0, "feedback_uv": 3.0}


@pytest.mark.parametrize("lines, message", [
    (["gain = 2"], "no onoise_total"),
    (["gain = 2", "onoise_total = 5e-6", "onoise_r.xdut.xnokit.r1 = 5e-6"], "no known part"),
    (["gain = 2", "onoise_total = 5e-6", "onoise_m.xdut.xgmp.xm1 = 3e-6"], "the parts give"),
    (["gain = 2", "onoise_total = 5e-6", "onoise_r.xdut.xgain.xnokit.r1 = 5e-6"], "no known part"),
    (["gain = 2", "onoise_total = 5e-6", "onoise_m.xdut.xgmp.xm1 = garbled"], "could not convert"),
], ids=["no-total", "unknown-part", "parts-short", "unknown-gain-part", "garbled"])
def test_bad_runs_fail(tmp_path, lines, message):
    result = run(tmp_path, lines)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
