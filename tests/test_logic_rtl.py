"""The logic's RTL: lint, the reset test, the loss-of-reference sweep and the gain rule against rules.py."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import rules  # noqa: E402
import run  # noqa: E402

MODULES = ["echlo_sync", "echlo_reset_sync", "echlo_handoff", "mash111", "regs", "seq", "band_search",
           "lock_detect", "lor_detect", "feedback_control", "echlo_logic"]


def simulate(tmp_path, top, rtl=ROOT / "rtl"):
    sources = [str(rtl / f"{name}.sv") for name in run.RTL]
    vvp = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top, *sources, str(ROOT / "benches" / "logic" /
                                                                                 f"{top}.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True, timeout=300).stdout


@pytest.mark.parametrize("module", MODULES)
def test_lints_clean(module):
    verilator = shutil.which("verilator")
    assert verilator, "verilator not found"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in run.RTL]
    result = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", module, *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_reset_leaves_no_unknown(tmp_path):
    assert run.read_reset(simulate(tmp_path, "tb_reset")) == 0


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / "seq.sv").read_text()
    broken = text.replace("      gate            <= 1'b0;\n", "", 1)
    assert broken != text
    (rtl / "seq.sv").write_text(broken)
    assert run.read_reset(simulate(tmp_path, "tb_reset", rtl)) >= 1


def test_lor_sweep_within_four_periods(tmp_path):
    over, worst, false_flags = run.read_sweep(simulate(tmp_path, "tb_lor"))
    assert over == 0 and false_flags == 0 and 2.0 < worst <= 4.0


def test_lor_fault_is_caught(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "lor_threshold.patch"
    assert re.search("deliberate test bug", patch.read_text().splitlines()[0], re.I)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    over, worst, _ = run.read_sweep(simulate(tmp_path, "tb_lor", copy / "rtl"))
    assert over >= 1 and worst > 4.0


# Gain rule: the RTL against rules.py

def gain_cases(seed=7, count=400):
    """(low, mid, high, target in 32nds) lines: random secants and lock points, the secants' midpoints and the
    ladder ends exactly, ties, flat and falling secants, and counts near the counter's top with the widest
    target."""
    random = np.random.default_rng(seed)
    cases = []
    for _ in range(count):
        mid = int(random.integers(5000, 7000))
        below, above = (int(value) for value in random.integers(8, 130, size=2))
        position = float(random.uniform(-3.2, 3.2))
        secant = above if position > 0 else below
        aim = int(round((mid + position * secant) * 4))
        cases.append((mid - below, mid, mid + above, aim))
    for below, above in [(30, 50), (50, 30), (38, 39)]:
        mid = 6656
        for position in (-2.75, -1, -0.5, 0, 0.5, 1, 2.75):
            secant = above if position > 0 else below
            cases.append((mid - below, mid, mid + above, int(round((mid + position * secant) * 4))))
    # two codes equally near, found by search with rules.py: the lower must be taken
    cases += [(6636, 6656, 6722, 26701), (6635, 6656, 6728, 26680), (6634, 6656, 6737, 26651)]
    cases += [(6656, 6656, 6656, 26624), (6694, 6656, 6617, 26624), (6617, 6656, 6656, 26700),
              (6600, 6656, 6650, 26580), (16000, 16200, 16383, (1 << rules.TARGET_WIDTH) - 1), (0, 40, 80, 160), (0, 0, 0, 32)]
    return cases


def test_gain_rule_matches_rules(tmp_path):
    cases = gain_cases()
    path = tmp_path / "cases.txt"
    path.write_text("".join(f"{low} {mid} {high} {aim}\n" for low, mid, high, aim in cases))
    vvp = tmp_path / "gain.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in ("echlo_pkg", "echlo_reset_sync", "band_search")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "gain_tb", *sources, str(ROOT / "tests" / "gain_tb.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(vvp), f"+cases={path}"], check=True, capture_output=True, text=True,
                            timeout=300).stdout
    rows = [line.split() for line in output.splitlines() if line.startswith("gain ")]
    assert f"done {len(cases)}" in output and len(rows) == len(cases)
    codes = set()
    for (low, mid, high, aim), row in zip(cases, rows):
        fields = dict(item.split("=") for item in row[5:])
        assert [int(value) for value in row[1:5]] == [low, mid, high, aim]
        counts, target = (low, mid, high), aim / 32
        assert int(fields["icode"]) == rules.gain_code(counts, target), row
        assert int(fields["reach"]) == int(rules.reaches(counts, target)), row
        assert int(fields["cycles"]) < 100
        codes.add(int(fields["icode"]))
    assert {0, rules.ICODE_MAX} <= codes and len(codes) > 20
