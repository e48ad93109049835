"""Tests of the oscillator bench's measurement and figures."""
import os
import subprocess
import sys

import numpy as np
import pytest

from scripts import ROOT, load

SCRIPT = ROOT / "benches" / "vco" / "run.py"
CASES = ROOT / "tests" / "cases" / "vco"
bench = load("vco_bench", "benches/vco/run.py")


def wave(codes, f_ghz, amp=0.5, vcm=1.0, idd=4e-3, vctrl=0.85, step_ps=5.0):
    """A stepped run's waveform: a sine per code at its frequency, phase continuous, sampled every step_ps."""
    _, stop = bench.schedule(codes)
    starts, _ = bench.schedule(codes)
    time = np.arange(0, stop * 1e-9, step_ps * 1e-12)
    freq = np.zeros_like(time)
    for start, f in zip(starts, f_ghz):
        freq[time >= start * 1e-9] = f * 1e9
    phase = 2 * np.pi * np.cumsum(freq) * step_ps * 1e-12
    vd = 2 * amp * np.sin(phase)
    return np.column_stack([time, vcm + vd / 2, vcm - vd / 2, -idd * np.ones_like(time), vctrl * np.ones_like(time)])


# stepped runs

def test_band_chains_cover_every_code_once_and_only_switch_bits_on():
    chains = bench.chains()
    assert len(chains) == 10
    assert sorted(code for chain in chains for code in chain) == list(range(32))
    for chain in chains:
        for before, after in zip(chain, chain[1:]):
            assert before & after == before and after != before


def test_measure_run_known_answer():
    codes = [0, 1, 3]
    found = bench.measure_run(wave(codes, [2.80, 2.60, 2.40]), codes)
    assert [p["band"] for p in found] == codes
    assert [p["f_ghz"] for p in found] == pytest.approx([2.80, 2.60, 2.40], abs=2e-4)
    assert found[0]["amp_v"] == pytest.approx(0.5, abs=0.01)
    assert found[0]["vcm_v"] == pytest.approx(1.0, abs=1e-3)
    assert found[0]["idd_ma"] == pytest.approx(4.0, rel=1e-3)
    assert all(abs(p["settle_mhz"]) < 0.5 for p in found)


def test_measure_run_sees_a_frequency_still_moving():
    codes = [0, 1]
    _, stop = bench.schedule(codes)
    data = wave(codes, [2.6, 2.6])
    # a 20 MHz/ns drift over the whole run
    time = data[:, 0]
    phase = 2 * np.pi * (2.6e9 * time + 0.5 * 20e6 / 1e-9 * time ** 2)
    vd = np.sin(phase)
    data[:, 1], data[:, 2] = 1 + vd / 2, 1 - vd / 2
    found = bench.measure_run(data, codes)
    assert found[-1]["settle_mhz"] == pytest.approx(20.0 * bench.WINDOW_NS, rel=0.1)


def test_measure_rejects_a_dead_window():
    codes = [0]
    data = wave(codes, [2.6])
    data[:, 1] = data[:, 2] = 1.0
    with pytest.raises(bench.BenchError):
        bench.measure_run(data, codes)


def test_read_wave_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_wave(tmp_path / "absent.txt")
    for name in ("garbled.txt", "short.txt", "columns.txt"):
        with pytest.raises(bench.BenchError):
            bench.read_wave(CASES / name)


def test_read_wave_reads_a_good_file(tmp_path):
    path = tmp_path / "good.txt"
    np.savetxt(path, wave([5], [2.55]))
    assert bench.read_wave(path).shape[1] == 5


# figures

def ends_table(bottom_top):
    return dict(enumerate(bottom_top))


def ladder(top=2.90, step=0.016, span=0.085):
    return ends_table([(top - step * b - span, top - step * b) for b in range(32)])


def test_overlap_known_answer():
    # span 85 MHz, step 16 MHz: overlap 69 MHz, 431% of a step
    pct, _ = bench.overlap_pct(ladder())
    assert pct == pytest.approx(100 * (85 - 16) / 16, rel=1e-6)


@pytest.mark.parametrize("short_band", [10, 20])
def test_overlap_picks_the_worst_pair_in_either_order(short_band):
    # two bands in the range reach 4 and 8 MHz above the bottom of the band over them: the 4 MHz pair must be
    # found wherever it is
    ends = ladder(top=2.90)
    other = 30 - short_band
    for band, reach in ((short_band, 0.004), (other, 0.008)):
        ends[band] = (ends[band][0], ends[band - 1][0] + reach)
        assert ends[band - 1][1] >= 2.535 and ends[band][0] <= 2.665
    pct, worst = bench.overlap_pct(ends)
    assert worst == short_band - 1
    assert pct == pytest.approx(100 * 0.004 / 0.016)


def test_overlap_ignores_pairs_outside_the_range():
    ends = ladder()
    ends[0] = (ends[0][1] - 0.001, ends[0][1])
    assert ends[0][0] > 2.665 and ends[1][0] > 2.665
    pct, _ = bench.overlap_pct(ends)
    assert pct == pytest.approx(100 * (85 - 16) / 16, rel=1e-6)


def test_overlap_rejects_a_band_above_its_neighbour():
    ends = ladder()
    ends[11], ends[12] = ends[12], ends[11]
    with pytest.raises(bench.BenchError):
        bench.overlap_pct(ends)


@pytest.mark.parametrize("values, key", [({1: 80.0, 2: 95.0}, 1), ({1: 95.0, 2: 80.0}, 2)])
def test_least_in_either_order(values, key):
    assert bench.least(values) == (80.0, key)


def test_gain_spread_known_answer():
    # 60, 60, 90, 60 MHz/V over four 0.275 V segments: mean 67.5, worst 90, 33.3%
    vctrl = np.array(bench.GAIN_POINTS)
    f = 2.5 + np.concatenate([[0], np.cumsum(np.array([60, 60, 90, 60]) * 0.275e-3)])
    mean, spread = bench.gain_spread(vctrl, f)
    assert mean == pytest.approx(67.5)
    assert spread == pytest.approx(100 * 22.5 / 67.5)


def test_gain_spread_rejects_unsorted_points():
    with pytest.raises(bench.BenchError):
        bench.gain_spread([0.3, 1.4, 0.85], [2.5, 2.58, 2.54])


def test_pushing_sign_and_size():
    assert bench.pushing(2.600, 2.6036) == pytest.approx(20.0)
    assert bench.pushing(2.6036, 2.600) == pytest.approx(-20.0)


def test_band_ends_needs_both_ends():
    points = [dict(band=b, vctrl=v, f_ghz=2.5) for b in range(32) for v in (0.3, 1.4)][:-1]
    with pytest.raises(bench.BenchError):
        bench.band_ends(points)


# the report from a whole set of points

def points_of(ends, drift=(0.0, 0.004, 0.008), push=(2.6, 2.6018), held=(2.6, 2.6009), settle=0.1):
    points = []
    for band, (bottom, top) in ends.items():
        for vctrl in bench.GAIN_POINTS:
            f = bottom + (top - bottom) * (vctrl - 0.3) / 1.1
            if vctrl in (0.3, 1.4) or band in bench.GAIN_BANDS:
                points.append(dict(band=band, vctrl=vctrl, f_ghz=f, amp_v=0.5, vcm_v=1.0, idd_ma=4.0,
                                   settle_mhz=settle, kind="tuning", temp=27, vcore=1.8))
    for p in points:
        p["vctrl_v"] = p["vctrl_before_v"] = p["vctrl"]
    for band in bench.GAIN_BANDS:
        mid = 0.5 * sum(ends[band])
        for temp, delta in zip(bench.DRIFT_TEMPS, drift):
            points.append(dict(band=band, vctrl=0.85, f_ghz=mid + delta, settle_mhz=0.0, kind="drift",
                               temp=temp, vcore=1.8))
    for kind, pair in (("push_moving", push), ("push_held", held)):
        for supply, f in zip(bench.PUSH_SUPPLIES, pair):
            points.append(dict(band=16, vctrl=0.85, f_ghz=f, settle_mhz=0.0, kind=kind, temp=27, vcore=supply))
    for code in (23, 27):
        points.append(dict(band=code, vctrl=0.3, f_ghz=ends[code][0] + 0.0005, settle_mhz=0.0, kind="alone",
                           temp=27, vcore=1.8))
    for p in points:
        p["vctrl_v"] = p["vctrl_before_v"] = p["vctrl"]
    return points


def test_report_known_answer():
    figures = bench.report(points_of(ladder()), 27)
    assert figures["fmax_ghz"] == pytest.approx(2.90)
    assert figures["fmin_ghz"] == pytest.approx(2.90 - 0.016 * 31 - 0.085)
    assert figures["span_min_mhz"] == pytest.approx(85.0)
    assert figures["kvco_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["kvco_b16_mhz_v"] == pytest.approx(85 / 1.1)
    assert figures["pushing_mhz_v"] == pytest.approx(10.0)
    assert figures["pushing_held_mhz_v"] == pytest.approx(5.0)
    assert figures["drift_max_mhz"] == pytest.approx(8.0)
    assert figures["step_agreement_mhz"] == pytest.approx(0.5)


def test_kick_is_taken_back_with_the_band_gain():
    points = points_of(ladder())
    kicked = next(p for p in points if p["band"] == 5 and p["vctrl"] == 0.3 and p["kind"] == "tuning")
    true_f = kicked["f_ghz"]
    kicked["vctrl_v"] = kicked["vctrl_before_v"] = 0.32
    kicked["f_ghz"] += 0.085 / 1.1 * 0.02
    assert bench.correct_kicks(points) == pytest.approx(20.0)
    assert kicked["f_ghz"] == pytest.approx(true_f, abs=1e-6)


def test_a_kick_too_large_fails():
    points = points_of(ladder())
    points[0]["vctrl_v"] = points[0]["vctrl"] + 1.5e-3 * bench.KICK_MV
    with pytest.raises(bench.BenchError):
        bench.correct_kicks(points)


def test_report_fails_on_an_unsettled_point():
    with pytest.raises(bench.BenchError):
        bench.report(points_of(ladder(), settle=5.0), 27)


def test_report_fails_when_stepped_and_separate_runs_disagree():
    points = points_of(ladder())
    for p in points:
        if p["kind"] == "alone":
            p["f_ghz"] += 0.005
    with pytest.raises(bench.BenchError):
        bench.report(points, 27)


def test_report_fails_without_a_drift_temperature():
    points = [p for p in points_of(ladder()) if not (p["kind"] == "drift" and p["temp"] == 125)]
    with pytest.raises(bench.BenchError):
        bench.report(points, 27)


# whole bench against a stand-in simulator

FAKE = """\
#!{python}
import re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
mode = "{mode}"
if mode == "crash":
    sys.exit(1)
for block in re.findall(r"\\* (\\S+)\\n(.*?)destroy all", deck, re.S):
    name, body = block
    vctrl = float(re.search(r"alter vcontrol dc=(\\S+)", body).group(1))
    stop = float(re.search(r"tran 0.1p (\\S+)n", body).group(1)) * 1e-9
    levels = [re.search(rf"alter @vbit{{k}}\\[pwl\\] = \\[ (.*?) \\]", body).group(1).split() for k in range(5)]
    time = np.arange(0, stop, 5e-12)
    code = np.zeros_like(time, dtype=int)
    for k, pwl in enumerate(levels):
        t = np.array(pwl[0::2], float); v = np.array(pwl[1::2], float)
        code += (np.interp(time, t, v) < 0.9).astype(int) << k
    f = 2.9e9 - 16e6 * code + 75e6 * (vctrl - 1.4)
    phase = 2 * np.pi * np.cumsum(f) * 5e-12
    vd = np.sin(phase)
    if mode == "garbled" and name.startswith("ends_0.300_3"):
        open(name + ".txt", "w").write("0 1 2\\nnot numbers\\n")
        continue
    np.savetxt(name + ".txt", np.column_stack([time, 1 + vd / 2, 1 - vd / 2, -4e-3 + 0 * time, vctrl + 0 * time]))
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
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    env.pop("VCO_TUNING_DOCS", None)
    env.pop("VCO_TABLE", None)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=tmp_path)


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_bench_known_answer(tmp_path):
    done = run_bench(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["fmax_ghz"] == pytest.approx(2.9, abs=2e-4)
    assert got["fmin_ghz"] == pytest.approx(2.9 - 0.016 * 31 - 0.075 * 1.1, abs=2e-4)
    assert got["span_min_mhz"] == pytest.approx(82.5, abs=0.3)
    assert got["overlap_pct"] == pytest.approx(100 * (82.5 - 16) / 16, abs=2)
    assert got["pushing_mhz_v"] == pytest.approx(0.0, abs=0.5)
    table = (tmp_path / "vco_tuning_tt.csv").read_text().splitlines()
    assert table[0].startswith("# generated by benches/vco/run.py")
    assert table[1] == "band,vctrl,f_ghz,amp_v,vcm_v,idd_ma"


@pytest.mark.parametrize("mode", ["garbled", "crash"])
def test_bench_fails_on_a_bad_simulation(tmp_path, mode):
    done = run_bench(tmp_path, mode)
    assert done.returncode != 0
    assert "fmin_ghz" not in done.stdout


def test_bench_fails_without_its_netlist(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
               SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode != 0
