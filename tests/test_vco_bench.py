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


def wave(f_ghz, stop_ns=4.0, amp=0.5, vcm=0.55, idd=3.7e-3, vctrl=0.85, chirp_mhz_ns=0.0, step_ps=5.0):
    """One run's waveform: a sine at f_ghz, optionally drifting at chirp_mhz_ns, sampled every step_ps."""
    time = np.arange(0, stop_ns * 1e-9, step_ps * 1e-12)
    phase = 2 * np.pi * (f_ghz * 1e9 * time + 0.5 * chirp_mhz_ns * 1e15 * time ** 2)
    vd = 2 * amp * np.sin(phase)
    return np.column_stack([time, vcm + vd / 2, vcm - vd / 2, -idd * np.ones_like(time), vctrl * np.ones_like(time)])


# one run

def test_measure_run_known_answer():
    found = bench.measure_run(wave(2.60))
    assert found["f_ghz"] == pytest.approx(2.60, abs=2e-4)
    assert found["amp_v"] == pytest.approx(0.5, abs=0.01)
    assert found["vcm_v"] == pytest.approx(0.55, abs=1e-3)
    assert found["idd_ma"] == pytest.approx(3.7, rel=1e-3)
    assert found["vctrl_v"] == pytest.approx(0.85, abs=1e-6)
    assert abs(found["settle_mhz"]) < 0.1


@pytest.mark.parametrize("f_ghz", [2.30, 2.90])
def test_measure_run_reads_either_end_of_the_range(f_ghz):
    assert bench.measure_run(wave(f_ghz))["f_ghz"] == pytest.approx(f_ghz, abs=2e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_measure_run_sees_a_frequency_still_moving(sign):
    # the two windows lie one period apart: a drift of 20 MHz/ns shows as 20 MHz/ns times a period
    found = bench.measure_run(wave(2.5, chirp_mhz_ns=sign * 20.0))
    assert found["settle_mhz"] == pytest.approx(sign * 20.0 / found["f_ghz"], rel=0.1)


def test_measure_rejects_a_dead_run():
    data = wave(2.6)
    data[:, 1] = data[:, 2] = 0.55
    with pytest.raises(bench.BenchError):
        bench.measure_run(data)


def test_measure_rejects_a_run_too_short_for_its_windows():
    with pytest.raises(bench.BenchError):
        bench.measure_run(wave(2.3, stop_ns=bench.SETTLE_NS + 2.5 / 2.3))


def test_read_wave_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_wave(tmp_path / "absent.txt")
    for name in ("garbled.txt", "short.txt", "columns.txt"):
        with pytest.raises(bench.BenchError):
            bench.read_wave(CASES / name)


def test_read_wave_reads_a_good_file(tmp_path):
    path = tmp_path / "good.txt"
    np.savetxt(path, wave(2.55))
    assert bench.read_wave(path).shape[1] == 5


@pytest.mark.parametrize("band", [0, 16, 31])
def test_each_run_is_long_enough_and_finely_stepped_for_its_band(band):
    low, high = bench.band_limits_ghz(band)
    run = dict(band=band)
    assert bench.stop_ns(run) >= bench.SETTLE_NS + (bench.WINDOW_PERIODS + 2) / low
    assert bench.max_step_ps(band) <= 1e3 / (bench.STEPS_A_PERIOD * high)
    found = bench.measure_run(wave(low, stop_ns=bench.stop_ns(run)))
    assert found["f_ghz"] == pytest.approx(low, abs=2e-4)


# plan

def test_plan_asks_every_band_at_both_ends_and_shares_runs():
    wanted, runs = bench.plan(27, 1.8, table=False)
    ends = {(w["band"], w["vctrl"]) for w in wanted if w["kind"] == "tuning"}
    assert {(b, v) for b in range(32) for v in (0.3, 1.4)} <= ends
    names = [r["name"] for r in runs]
    assert len(names) == len(set(names))
    # the drift point at the corner's own temperature is the gain curve's middle point
    drift = {w["temp"]: w["run"] for w in wanted if w["kind"] == "drift" and w["band"] == 16}
    middle = next(w["run"] for w in wanted if w["kind"] == "tuning" and w["band"] == 16 and w["vctrl"] == 0.85)
    assert drift[27] == middle and drift[-40] != middle
    assert len(runs) == 64 + 9 + 6 + 4 + 1


def test_plan_at_the_low_supply_shares_the_pushing_runs():
    _, runs_slow = bench.plan(125, 1.71, table=False)
    _, runs_tt = bench.plan(27, 1.8, table=False)
    assert len(runs_slow) == len(runs_tt) - 2


def test_deck_sets_each_run():
    _, runs = bench.plan(27, 1.8, table=False)
    run = next(r for r in runs if r["band"] == 5 and r["vctrl"] == 1.4)
    text = bench.deck("header.spice", "cells.spice", 1.8, [run], corner="tt")
    block = text[text.index(f"* {run['name']}"):]
    # band 5 = bits 0 and 2 set: their inverters' inputs low
    assert "alter vbit0 dc=0.0" in block and "alter vbit2 dc=0.0" in block
    assert "alter vbit1 dc=1.8" in block and "alter vbit4 dc=1.8" in block
    assert "alter vcontrol dc=1.4" in block
    assert ".ic v(p)=0.535 v(n)=0.535" in text
    _, charge = bench.start_volts(run, "tt")
    assert f"alter @ikick[pulse] = [ 0 {1e3 * charge / bench.KICK_PS:.3f}m" in block


def test_start_charge_known_answer():
    # band 16 at tt and 27 C: swing 0.48 V a side, 0.96 V across the tank at the band's middle frequency
    run = dict(band=16, temp=27)
    vcm, charge = bench.start_volts(run, "tt")
    omega = 2e9 * np.pi * np.mean(bench.band_limits_ghz(16))
    assert vcm == pytest.approx(0.535)
    assert charge == pytest.approx(1e12 * 0.96 / (omega ** 2 * 1.2e-9), rel=1e-6)
    assert 2.5 < charge < 4.0


def test_start_charge_follows_the_swing():
    tt = bench.start_volts(dict(band=16, temp=27), "tt")[1]
    assert bench.start_volts(dict(band=16, temp=27), "slow")[1] < tt < bench.start_volts(dict(band=16, temp=27), "fast")[1]
    assert bench.start_volts(dict(band=16, temp=125), "tt")[1] < tt < bench.start_volts(dict(band=16, temp=-40), "tt")[1]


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
    # 60, 60, 90, 60 MHz/V over 0.3, 0.25, 0.25 and 0.3 V: mean 66.8, worst 90
    vctrl = np.array(bench.GAIN_POINTS)
    assert np.allclose(np.diff(vctrl), [0.3, 0.25, 0.25, 0.3])
    f = 2.5 + np.concatenate([[0], np.cumsum(np.array([60, 60, 90, 60]) * np.diff(vctrl) * 1e-3)])
    mean, spread = bench.gain_spread(vctrl, f)
    assert mean == pytest.approx(73.5 / 1.1)
    assert spread == pytest.approx(100 * (90 - 73.5 / 1.1) / (73.5 / 1.1))


def test_gain_spread_rejects_unsorted_points():
    with pytest.raises(bench.BenchError):
        bench.gain_spread([0.3, 1.4, 0.85], [2.5, 2.58, 2.54])


# gain over the lock windows

GRID = np.round(np.arange(0.3, 1.4001, 0.05), 4)


def curve(gain_of_v, f_mid=2.6, vmid=0.85):
    """Frequencies (GHz) on the grid for a gain K(v) in MHz/V, f(vmid) = f_mid."""
    fine = np.linspace(0.3, 1.4, 11001)
    f = np.concatenate([[0], np.cumsum(0.5 * (gain_of_v(fine[1:]) + gain_of_v(fine[:-1])) * np.diff(fine))]) * 1e-3
    f += f_mid - np.interp(vmid, fine, f)
    return np.interp(GRID, fine, f)


def test_lock_spread_of_a_straight_line():
    f = curve(lambda v: 75.0 + 0 * v)
    spread, gain, _, _ = bench.lock_spread(GRID, f, 2.6)
    assert spread == pytest.approx(0.0, abs=1e-6)
    assert gain == pytest.approx(75.0, rel=1e-4)


@pytest.mark.parametrize("slope", [100.0, -100.0])
def test_lock_spread_known_answer(slope):
    # K = 100 + slope (v - 0.85) MHz/V, so K(f) = 100 sqrt(1 + 2 slope (f - f_mid) / 100^2); the worst pair is
    # the lock point at the window's end where K is lowest, compared W + D away or 2D towards the middle
    f = curve(lambda v: 100.0 + slope * (v - 0.85))
    spread, gain, point, offset = bench.lock_spread(GRID, f, 2.6)
    a = 2 * abs(slope) / 100.0 ** 2
    k = lambda df: np.sqrt(1 + a * df)
    w, d = bench.LOCK_WINDOW_MHZ, bench.DRIFT_MHZ
    expected = max(abs(k(-w - d) / k(-w) - 1), abs(k(-w + d) / k(-w) - 1))
    assert spread == pytest.approx(100 * expected, rel=0.01)
    assert gain == pytest.approx(100.0, rel=1e-3)
    # the lock point sits at the end of the window where the gain is lowest, the other end for a falling gain
    assert point == pytest.approx(-w if slope > 0 else w)
    assert abs(offset) == pytest.approx(d)


def test_lock_spread_twice_the_gain_change_reads_twice():
    small = bench.lock_spread(GRID, curve(lambda v: 100.0 + 20 * (v - 0.85)), 2.6)[0]
    large = bench.lock_spread(GRID, curve(lambda v: 100.0 + 40 * (v - 0.85)), 2.6)[0]
    assert large == pytest.approx(2 * small, rel=0.1)


def test_lock_spread_sees_a_gain_step_on_either_side():
    # a smooth 25% drop of the gain 0.2 V above vmid, or the same drop 0.2 V below it
    for side in (1, -1):
        f = curve(lambda v: 87.5 - 12.5 * np.tanh((side * (v - 0.85) - 0.2) / 0.03))
        spread, _, point, offset = bench.lock_spread(GRID, f, 2.6)
        assert 22.0 < spread < 28.0
        assert np.sign(point + offset) == side


@pytest.mark.parametrize("change", ["unsorted", "falling", "nan", "short", "narrow", "shape"])
def test_lock_spread_rejects_garbled_input(change):
    vctrl, f = GRID.copy(), curve(lambda v: 75.0 + 0 * v)
    if change == "unsorted":
        vctrl[[3, 4]] = vctrl[[4, 3]]
    elif change == "falling":
        f[10] = f[9] - 1e-4
    elif change == "nan":
        f[5] = np.nan
    elif change == "short":
        vctrl, f = vctrl[:3], f[:3]
    elif change == "narrow":
        keep = (vctrl > 0.7) & (vctrl < 1.0)
        vctrl, f = vctrl[keep], f[keep]
    elif change == "shape":
        f = f[:-1]
    with pytest.raises(bench.BenchError):
        bench.lock_spread(vctrl, f, 2.6)


def test_window_points_cover_the_window_with_a_step_to_spare():
    # 100 MHz/V: f(vmid) +- 27 MHz is 0.58 to 1.12 V, so the grid runs 0.5 to 1.2 V
    f = curve(lambda v: 100.0 + 0 * v)
    assert bench.window_points(GRID, f, 2.6) == [round(0.5 + 0.05 * k, 4) for k in range(15)]
    # a window past the end of the control range stops at the range
    low = bench.window_points(GRID, f, f[1])
    assert low[0] == 0.3


def test_window_points_from_a_coarse_curve():
    vctrl = [0.3, 0.85, 1.4]
    f = [2.6 - 0.055, 2.6, 2.6 + 0.055]
    points = bench.window_points(vctrl, f, 2.6)
    assert points[0] <= 0.85 - 0.027 / 0.1 and points[-1] >= 0.85 + 0.027 / 0.1
    with pytest.raises(bench.BenchError):
        bench.window_points([0.3, 1.4], [2.6, 2.5], 2.55)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_bands_are_the_ends_of_those_in_use(order):
    ends = ladder()
    points = [dict(kind="tuning", band=b, vctrl=v, f_ghz=ends[b][0 if v == 0.3 else 1])
              for b in range(32)[::order] for v in (0.3, 1.4)]
    used = sorted(bench.in_use(ends))
    assert bench.lock_bands(points) == [used[0], used[-1]]


def test_pushing_sign_and_size():
    assert bench.pushing(2.600, 2.6036) == pytest.approx(20.0)
    assert bench.pushing(2.6036, 2.600) == pytest.approx(-20.0)


def test_band_ends_needs_both_ends():
    points = [dict(band=b, vctrl=v, f_ghz=2.5) for b in range(32) for v in (0.3, 1.4)][:-1]
    with pytest.raises(bench.BenchError):
        bench.band_ends(points)


# the report from a whole set of points

def points_of(ends, drift=(0.0, 0.004, 0.008), push=(2.6, 2.6018), held=(2.6, 2.6009), settle=0.1,
              agree=0.0002):
    points = []
    for band, (bottom, top) in ends.items():
        for vctrl in sorted(set(GRID) | set(bench.GAIN_POINTS)):
            f = bottom + (top - bottom) * (vctrl - 0.3) / 1.1
            points.append(dict(band=band, vctrl=vctrl, f_ghz=f, amp_v=0.5, vcm_v=0.55, idd_ma=3.7,
                               settle_mhz=settle, kind="tuning", temp=27, vcore=1.8))
    for band in bench.GAIN_BANDS:
        mid = 0.5 * sum(ends[band])
        for temp, delta in zip(bench.DRIFT_TEMPS, drift):
            points.append(dict(band=band, vctrl=0.85, f_ghz=mid + delta, settle_mhz=0.0, kind="drift",
                               temp=temp, vcore=1.8))
    for kind, pair in (("push_moving", push), ("push_held", held)):
        for supply, f in zip(bench.PUSH_SUPPLIES, pair):
            points.append(dict(band=16, vctrl=0.85, f_ghz=f, settle_mhz=0.0, kind=kind, temp=27, vcore=supply))
    points.append(dict(band=bench.AGREE_BAND, vctrl=bench.AGREE_VCTRL, f_ghz=ends[bench.AGREE_BAND][0] + agree,
                       settle_mhz=0.0, kind="agree", temp=27, vcore=1.8))
    for p in points:
        p["vctrl_v"] = p["vctrl"]
    return points


def test_report_known_answer():
    figures = bench.report(points_of(ladder()))
    assert figures["fmax_ghz"] == pytest.approx(2.90)
    assert figures["fmin_ghz"] == pytest.approx(2.90 - 0.016 * 31 - 0.085)
    assert figures["span_min_mhz"] == pytest.approx(85.0)
    assert figures["kvco_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["kvco_b16_mhz_v"] == pytest.approx(85 / 1.1)
    assert figures["pushing_mhz_v"] == pytest.approx(10.0)
    assert figures["pushing_held_mhz_v"] == pytest.approx(5.0)
    assert figures["drift_max_mhz"] == pytest.approx(8.0)
    assert figures["settle_agreement_mhz"] == pytest.approx(0.2)
    assert figures["lock_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["lock_kvco_last_mhz_v"] == pytest.approx(85 / 1.1, rel=1e-4)


@pytest.mark.parametrize("bands", [(0, 2), (2, 0)])
def test_report_picks_the_band_with_the_worst_lock_spread(bands):
    # in-use bands 20 and 27 (first and last) get gains that change 10% and 20% over 0.1 V about vmid
    ends = ladder()
    used = sorted(bench.in_use(ends))
    first, last = used[0], used[-1]
    points = points_of(ends)
    for band, bump in zip((first, last), (0.10 * (bands[0] + 1) / 3, 0.10 * (bands[1] + 1) / 3)):
        bottom, top = ends[band]
        gain = lambda v: (1 + bump * np.tanh((v - 0.85) / 0.05))
        vs = np.linspace(0.3, 1.4, 2201)
        f = np.concatenate([[0], np.cumsum(0.5 * (gain(vs[1:]) + gain(vs[:-1])) * np.diff(vs))])
        f = bottom + (top - bottom) * f / f[-1]
        for p in points:
            if p["band"] == band and p["kind"] == "tuning":
                p["f_ghz"] = float(np.interp(p["vctrl"], vs, f))
    figures = bench.report(points)
    worse = first if bands[0] > bands[1] else last
    assert figures["lock_spread_band"] == worse
    assert figures["lock_spread_pct"] == pytest.approx(max(figures["lock_spread_first_pct"],
                                                           figures["lock_spread_last_pct"]))
    assert figures["lock_spread_first_pct"] != pytest.approx(figures["lock_spread_last_pct"], rel=0.1)


def test_report_fails_without_the_lock_window():
    points = [p for p in points_of(ladder()) if not (p["kind"] == "tuning" and p["vctrl"] == 0.7)]
    with pytest.raises(bench.BenchError):
        bench.report(points)


@pytest.mark.parametrize("band", [0, 31])
def test_report_picks_the_worst_drift_in_either_band(band):
    points = points_of(ladder())
    for p in points:
        if p["kind"] == "drift" and p["band"] == band and p["temp"] == 125:
            p["f_ghz"] += 0.004
    assert bench.report(points)["drift_max_mhz"] == pytest.approx(12.0)


def test_report_fails_on_an_unsettled_point():
    with pytest.raises(bench.BenchError):
        bench.report(points_of(ladder(), settle=1.5 * bench.SETTLE_MHZ))


def test_report_fails_when_vctrl_is_off_its_value():
    points = points_of(ladder())
    points[3]["vctrl_v"] += 2e-3 * bench.VCTRL_ERROR_MV
    with pytest.raises(bench.BenchError):
        bench.report(points)


def test_report_fails_when_short_and_long_runs_disagree():
    with pytest.raises(bench.BenchError):
        bench.report(points_of(ladder(), agree=2e-3 * bench.AGREE_MHZ))


def test_report_fails_without_a_drift_temperature():
    points = [p for p in points_of(ladder()) if not (p["kind"] == "drift" and p["temp"] == 125)]
    with pytest.raises(bench.BenchError):
        bench.report(points)


# whole bench against a stand-in simulator: 16 MHz a code, 75 MHz/V, 20 kHz/K, 10 MHz/V of the
# oscillator's supply and 5 MHz/V of the bias block's

FAKE = """\
#!{python}
import re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
mode = "{mode}"
if mode == "crash":
    sys.exit(1)
for name, body in re.findall(r"\\* (b\\S+)\\n(.*?)destroy all", deck, re.S):
    value = lambda key: float(re.search(key + r"(\\S+)", body).group(1))
    vctrl, temp = value("alter vcontrol dc="), value("option temp=")
    vcore, vbias = value("alter vsupply dc="), value("alter vbsupply dc=")
    stop = float(re.search(r"tran 0.1p (\\S+)n", body).group(1)) * 1e-9
    code = sum(1 << k for k in range(5) if value(rf"alter vbit{{k}} dc=") < 0.9)
    f = 2.9e9 - 16e6 * code + 75e6 * (vctrl - 1.4) + 20e3 * (temp - 27) + 10e6 * (vcore - 1.8) + 5e6 * (vbias - 1.8)
    time = np.arange(0, stop, 5e-12)
    vd = np.sin(2 * np.pi * f * time)
    if mode == "garbled" and name.startswith("b03_0.3000"):
        open(name + ".txt", "w").write("0 1 2\\nnot numbers\\n")
        continue
    np.savetxt(name + ".txt", np.column_stack([time, 0.55 + vd / 2, 0.55 - vd / 2, -3.7e-3 + 0 * time, vctrl + 0 * time]))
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
    for name in ("VCO_TUNING_DOCS", "VCO_TABLE", "VCO_REMEASURE"):
        env.pop(name, None)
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
    assert got["pushing_mhz_v"] == pytest.approx(15.0, abs=0.5)
    assert got["pushing_held_mhz_v"] == pytest.approx(10.0, abs=0.5)
    assert got["drift_max_mhz"] == pytest.approx(3.3, abs=0.2)
    assert got["lock_spread_pct"] == pytest.approx(0.0, abs=0.5)
    assert got["lock_kvco_first_mhz_v"] == pytest.approx(75.0, rel=0.01)
    assert got["lock_runs"] > 0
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
