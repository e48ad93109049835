"""Tests of the oscillator tuning bench's parsing and figures."""
import os
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from scripts import ROOT, load

SCRIPT = ROOT / "benches" / "char" / "vco_tuning.py"
vco_tuning = load("vco_tuning", "benches/char/vco_tuning.py")


def output(points):
    return "\n".join(["Circuit: vco tuning"] + [f"point {v} {f} 0.5 1.0 4.3" for v, f in points] + ["Done"])


# parsing

def test_parse_reads_each_point():
    rows = vco_tuning.parse(output([(0.3, 2.5012), (1.4, 2.5838)]), 16, [0.3, 1.4])
    assert [r["vctrl"] for r in rows] == [0.3, 1.4]
    assert rows[1]["f_ghz"] == pytest.approx(2.5838)
    assert rows[0]["band"] == 16


def test_parse_rejects_failed_measure():
    text = output([(0.3, 2.5)]) + "\n meas tran period trig vd val=0 rise=1 failed!"
    with pytest.raises(ValueError):
        vco_tuning.parse(text, 3, [0.3])


@pytest.mark.parametrize("figure", ["nan", "2.5e", "-2.5", "0"])
def test_parse_rejects_garbled_frequency(figure):
    with pytest.raises(ValueError):
        vco_tuning.parse(f"point 0.3 {figure} 0.5 1.0 4.3", 3, [0.3])


def test_parse_rejects_missing_point():
    with pytest.raises(ValueError):
        vco_tuning.parse(output([(0.3, 2.5)]), 3, [0.3, 1.4])


# band overlap

def band(low, mid, high):
    return {0.3: low, 0.85: mid, 1.4: high}


def test_overlap_known_answer():
    # span 80 MHz, step 20 MHz: the lower band's top is 60 MHz above the upper band's bottom
    table = {0: band(2.80, 2.84, 2.88), 1: band(2.78, 2.82, 2.86)}
    pct, worst = vco_tuning.band_overlap_pct(table)
    assert pct == pytest.approx(300.0)
    assert worst == 0


@pytest.mark.parametrize("curves, worst", [
    # 300% between bands 0 and 1, then 10 MHz of overlap on a 50 MHz step between bands 1 and 2
    ([band(2.80, 2.84, 2.88), band(2.78, 2.82, 2.86), band(2.74, 2.77, 2.79)], 1),
    # the same two pairs in the other order
    ([band(2.85, 2.87, 2.90), band(2.78, 2.82, 2.86), band(2.76, 2.80, 2.84)], 0),
])
def test_overlap_picks_the_worst_pair_in_either_order(curves, worst):
    pct, found = vco_tuning.band_overlap_pct(dict(enumerate(curves)))
    assert pct == pytest.approx(20.0)
    assert found == worst


def test_overlap_rejects_a_band_above_its_neighbour():
    table = {0: band(2.78, 2.82, 2.86), 1: band(2.80, 2.84, 2.88)}
    with pytest.raises(ValueError):
        vco_tuning.band_overlap_pct(table)


# gain

def test_kvco_of_a_straight_line():
    vctrl = np.linspace(0.3, 1.4, 9)
    mean, spread = vco_tuning.kvco(vctrl, 2.5 + 0.075 * vctrl)
    assert mean == pytest.approx(75.0)
    assert spread == pytest.approx(0.0, abs=1e-6)


def test_kvco_keeps_its_sign():
    vctrl = np.linspace(0.3, 1.4, 5)
    mean, _ = vco_tuning.kvco(vctrl, 2.5 - 0.05 * vctrl)
    assert mean == pytest.approx(-50.0)


@pytest.mark.parametrize("steep_end", ["low", "high"])
def test_kvco_spread_from_the_steepest_segment(steep_end):
    # three 0.5 V segments at 60, 60 and 90 MHz/V: mean 70, worst local 90, spread 28.6%
    slopes = [60, 60, 90] if steep_end == "high" else [90, 60, 60]
    vctrl = np.array([0.0, 0.5, 1.0, 1.5])
    f_ghz = 2.5 + np.concatenate([[0], np.cumsum(np.array(slopes) * 0.5e-3)])
    mean, spread = vco_tuning.kvco(vctrl, f_ghz)
    assert mean == pytest.approx(70.0)
    assert spread == pytest.approx(100 * 20 / 70)


def test_kvco_rejects_unsorted_points():
    with pytest.raises(ValueError):
        vco_tuning.kvco([0.3, 1.4, 0.85], [2.5, 2.58, 2.54])


# whole bench against a stand-in simulator

FAKE = """\
#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
band = int(re.search(r"band (\\d+)", deck).group(1))
controls = re.search(r"foreach vset (.*)", deck).group(1).split()
mode = "{mode}"
if mode == "crash":
    sys.exit(1)
for v in controls:
    f = 2.9 - 0.016 * band + 0.075 * (float(v) - 1.4)
    if mode == "garbled" and band == 7:
        print(f"point {{v}} 2.5x 0.5 1.0 4.3")
    else:
        print(f"point {{v}} {{f:.6f}} 0.5 1.02 4.3")
"""


def run_bench(tmp_path, mode):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, mode=mode))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    env.pop("VCO_TUNING_DOCS", None)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=tmp_path)


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_bench_known_answer(tmp_path):
    done = run_bench(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["fmax_ghz"] == pytest.approx(2.9, abs=1e-4)
    assert got["fmin_ghz"] == pytest.approx(2.9 - 0.016 * 31 - 0.075 * 1.1, abs=1e-4)
    # span 82.5 MHz against a 16 MHz step
    assert got["overlap_pct"] == pytest.approx(100 * (82.5 - 16) / 16, abs=0.1)
    assert got["kvco_mhz_v"] == pytest.approx(75.0, abs=0.01)
    assert got["kvco_spread_pct"] == pytest.approx(0.0, abs=0.1)
    assert (tmp_path / "vco_tuning_tt.csv").read_text().startswith("# generated by benches/char/vco_tuning.py")
    assert (tmp_path / "vco_tuning_tt.png").stat().st_size > 0


@pytest.mark.parametrize("mode", ["garbled", "crash"])
def test_bench_fails_on_a_bad_simulation(tmp_path, mode):
    done = run_bench(tmp_path, mode)
    assert done.returncode != 0
    assert "fmin_ghz" not in done.stdout


def test_bench_fails_without_its_netlist(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode != 0
