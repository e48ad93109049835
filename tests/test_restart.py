"""Restart-error measurement on synthetic release records with known answers."""

import numpy as np
import pytest

from scripts import load

restart = load("relock_restart", "benches/relock/restart.py")

VDD = 1.8
T = 1 / (restart.N * restart.F_REF)
LOCKED = restart.N * (1 + restart.BLEED) * T
STEP = 5e-12
EDGE = 30e-12


def ramp(time, edges, start=0):
    """A logic signal that toggles at each edge time with linear edges of EDGE."""
    signal = np.full_like(time, start * VDD)
    level = start
    for when in edges:
        new = 1 - level
        signal = np.where(time >= when, np.clip((time - when) / EDGE, 0, 1) * (new - level) * VDD + level * VDD, signal)
        level = new
    return signal


def record(errors, period=T, shift=0.0):
    """Releases at the module's own edges (moved by `shift`), each with one fb pulse `errors[j]` from its
    locked place, and a tank of the given period."""
    releases = restart.release_edges(len(errors)) + shift
    stop = releases[-1] + LOCKED + 2e-9
    time = np.arange(0, stop, STEP)
    ref_edges, fb_edges = [], []
    for release, error in zip(releases, errors):
        ref_edges += [release, release + 2e-9]
        fb = release + LOCKED + error
        fb_edges += [fb, fb + 4 * T]
    return {"time": time, "tank": 0.4 * np.sin(2 * np.pi * time / period),
            "ref": ramp(time, ref_edges), "fb": ramp(time, fb_edges)}, releases


def write(path, wave, columns=("time", "tank", "v(ref)", "v(fb)")):
    keys = {"time": "time", "tank": "tank", "v(ref)": "ref", "v(fb)": "fb"}
    np.savetxt(path, np.column_stack([wave[keys[name]] for name in columns]), header=" ".join(columns),
               comments="", fmt="%.9e")


# ---------------------------------------------------------------- known answers

def test_first_count_sets_the_lag():
    for n in (25, 26, 27):
        p_m1, s = restart.first_count(n)
        assert 4 * (p_m1 + 1) - s + restart.LATENCY == round(n * (1 + restart.BLEED))


def test_first_count_out_of_range_fails():
    with pytest.raises(restart.RestartError):
        restart.first_count(40)


def test_releases_sweep_one_cycle():
    edges = restart.release_edges(8)
    phase = np.mod(edges - edges[0], T) / T
    assert np.allclose(np.sort(phase), np.arange(8) / 8, atol=1e-6)


def test_errors_known():
    wanted = np.array([-150, -100, -50, 0, 40, 90, 140, 190]) * 1e-12
    wave, releases = record(wanted)
    errors, period = restart.judge(wave, VDD, releases)
    assert errors == pytest.approx(wanted, abs=2e-12)
    assert period == pytest.approx(T, rel=1e-4)


def test_late_fb_is_positive():
    wave, releases = record([300e-12] * 8)
    errors, _ = restart.judge(wave, VDD, releases)
    assert np.all(errors > 290e-12) and np.all(errors < 310e-12)


def test_a_cycle_late_reads_a_cycle():
    wanted = np.zeros(8)
    wanted[3] = T
    wave, releases = record(wanted)
    errors, _ = restart.judge(wave, VDD, releases)
    assert errors[3] == pytest.approx(T, abs=2e-12)
    assert np.max(np.abs(np.delete(errors, 3))) < 2e-12


@pytest.mark.parametrize("errors, worst", [([100e-12, -200e-12] + [0] * 6, 200),
                                           ([-200e-12, 100e-12] + [0] * 6, 200),
                                           ([250e-12, -100e-12] + [0] * 6, 250),
                                           ([-100e-12, 250e-12] + [0] * 6, 250)])
def test_worst_takes_the_largest_either_sign(errors, worst):
    result = restart.figures(errors, T)
    assert result["restart_error_ps"] == pytest.approx(worst, abs=0.01)
    assert result["restart_bound_ps"] == pytest.approx(worst + T / 8 * 1e12, abs=0.01)


def test_mean_and_span():
    result = restart.figures(np.array([-100, 0, 100, 200, 300, 400, 500, 600]) * 1e-12, T)
    assert result["restart_mean_ps"] == pytest.approx(250, abs=0.01)
    assert result["restart_span_ps"] == pytest.approx(700, abs=0.01)


def test_file_round_trip(tmp_path):
    wave, releases = record(np.full(8, 50e-12))
    write(tmp_path / "restart_wave.txt", wave)
    errors, _ = restart.judge(restart.read_wave(tmp_path / "restart_wave.txt"), VDD, releases)
    assert errors == pytest.approx(np.full(8, 50e-12), abs=2e-12)


# ---------------------------------------------------------------- inputs that must fail

def test_missing_fb_edge_fails():
    wave, releases = record(np.zeros(8))
    wave["fb"] = np.where(wave["time"] > releases[5], 0.0, wave["fb"])
    with pytest.raises(restart.RestartError, match="no fb edge"):
        restart.judge(wave, VDD, releases)


def test_missing_reference_edge_fails():
    wave, releases = record(np.zeros(8))
    with pytest.raises(restart.RestartError, match="reference edge"):
        restart.judge(wave, VDD, releases + 1e-9)


def test_wrong_frequency_fails():
    wave, releases = record(np.zeros(8), period=T * 1.01)
    with pytest.raises(restart.RestartError, match="VCO period"):
        restart.judge(wave, VDD, releases)


def test_dead_clock_fails():
    wave, releases = record(np.zeros(8))
    wave["tank"] = np.zeros_like(wave["time"])
    with pytest.raises(restart.RestartError, match="clock"):
        restart.judge(wave, VDD, releases)


def test_wrong_phase_count_fails():
    with pytest.raises(restart.RestartError):
        restart.figures(np.zeros(7), T)


def test_missing_file_fails(tmp_path):
    with pytest.raises(restart.RestartError, match="no such file"):
        restart.read_wave(tmp_path / "none.txt")


def test_missing_column_fails(tmp_path):
    wave, _ = record(np.zeros(8))
    write(tmp_path / "w.txt", wave, columns=("time", "tank", "v(ref)"))
    with pytest.raises(restart.RestartError, match="v\\(fb\\)"):
        restart.read_wave(tmp_path / "w.txt")


def test_garbled_row_fails(tmp_path):
    wave, _ = record(np.zeros(8))
    path = tmp_path / "w.txt"
    write(path, wave)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(restart.RestartError, match="not numbers"):
        restart.read_wave(path)
