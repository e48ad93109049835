"""The logic's RTL: lint, the reset test and the loss-of-reference sweep, each shown to catch its own slip."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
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
