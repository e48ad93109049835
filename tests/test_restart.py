"""Restart-error measurement on synthetic release records with known answers."""

import re

import numpy as np
import pytest

from scripts import load

restart = load("relock_restart", "benches/relock/restart.py")

VDD = 1.8
T = 1 / (restart.N * restart.F_REF)
LOCKED = restart.place()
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


def record(errors, period=T, shift=0.0, locked=LOCKED):
    """Releases at the module's own edges (moved by `shift`), each with one fb pulse `errors[j]` from its
    locked place, and a tank of the given period."""
    releases = restart.release_edges(len(errors)) + shift
    stop = releases[-1] + locked + 2e-9
    time = np.arange(0, stop, STEP)
    ref_edges, fb_edges = [], []
    for release, error in zip(releases, errors):
        ref_edges += [release, release + 2e-9]
        fb = release + locked + error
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


def test_shortened_count_keeps_s():
    wake = restart.first_count()
    p_m1, s = restart.first_count(shortened=8)
    assert s == wake[1] and p_m1 == wake[0] - 2
    assert 4 * (p_m1 + 1) - s == 17
    with pytest.raises(restart.RestartError, match="changes S"):
        restart.first_count(shortened=6)


def test_place_leaves_out_the_shortened_cycles():
    assert restart.place(shortened=0) == pytest.approx(29.12 * T, rel=1e-9)
    assert restart.place() == pytest.approx((29.12 - restart.SHORTENED) * T, rel=1e-9)


def test_fb_at_the_wake_place_is_refused():
    wave, releases = record(np.zeros(restart.PHASES), locked=restart.place(shortened=0))
    with pytest.raises(restart.RestartError, match="no fb edge"):
        restart.judge(wave, VDD, releases)
    # judged without the shortening, the same record reads right
    errors, _ = restart.judge(wave, VDD, releases, shortened=0)
    assert errors == pytest.approx(np.zeros(restart.PHASES), abs=2e-12)


def ties(text):
    """The code each tie inverter gives: its input is low for a 1."""
    found = re.findall(r"^xtie_(\w+) (low|high) ", text, re.M)
    return {name: int(level == "low") for name, level in found}


BIAS = """.subckt bias vdd vss pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp
+ ib_ob ib_lor tref
.ends bias
"""


def test_bias_feeds_the_divider_and_sinks_the_rest(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS)
    lines = restart.bias_lines(netlist)
    assert lines[0] == ("xbias vdd 0 low ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob "
                        "ib_lor tref bias")
    sunk = {line.split()[1] for line in lines[1:]}
    assert sunk == {"ib_vco", "ib_cp", "ib_ob", "ib_lor", "tref"}
    assert all(line.endswith(" 0 0") for line in lines[1:])


def test_bias_missing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider vdd vss\n.ends divider\n")
    with pytest.raises(restart.RestartError, match="no bias"):
        restart.bias_lines(netlist)
    netlist.write_text(BIAS.replace(" ib_d2", ""))
    with pytest.raises(restart.RestartError, match="ib_d2"):
        restart.bias_lines(netlist)


def test_deck_sets_the_shortened_count_and_releases(tmp_path, monkeypatch):
    monkeypatch.setattr(restart, "kit_cells", lambda folder, body, netlist: tmp_path / "cells.spice")
    (tmp_path / "netlist.spice").write_text(BIAS)
    text, releases = restart.deck(tmp_path, "header.spice", tmp_path / "netlist.spice", VDD)
    assert "xbias vdd 0 low " in text and not re.search(r"^i\w* vdd ib_", text, re.M)
    codes = ties(text)
    p_m1 = codes["pre_p0"] + 2 * codes["pre_p1"] + 4 * codes["pre_p2"]
    s = codes["pre_s0"] + 2 * codes["pre_s1"]
    assert 4 * (p_m1 + 1) - s == round(restart.N * (1 + restart.BLEED)) - restart.LATENCY - restart.SHORTENED
    assert len(releases) == restart.PHASES
    stop, step = re.search(r"^tran 2p (\S+) 0 (\S+)$", text, re.M).groups()
    assert float(step) == pytest.approx(restart.MAX_STEP)
    assert float(stop) == pytest.approx(releases[-1] + LOCKED + restart.FB_MARGIN, abs=1e-13)
    # rst rises after each release's place, before the next release's reference edge less the hold
    source = re.search(r"^brst .*$", text, re.M).group(0)
    rises = [float(t) for t in re.findall(r"- 0\.5\*\(1\+tanh\(\(time-(\S+?)\)", source)]
    assert rises == pytest.approx(list(releases + LOCKED + restart.FB_MARGIN), abs=1e-13)
    assert np.all(releases[1:] - restart.REFERENCE_LEAD - rises[:-1] >= restart.HOLD)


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
    result = restart.figures(errors, T, phases=8)
    assert result["restart_error_ps"] == pytest.approx(worst, abs=0.01)
    assert result["restart_bound_ps"] == pytest.approx(worst + T / 8 * 1e12, abs=0.01)


def test_bound_widens_with_fewer_phases():
    result = restart.figures(np.array([-150, -50, 50, 150]) * 1e-12, T, phases=4)
    assert result["restart_bound_ps"] == pytest.approx(150 + T / 4 * 1e12, abs=0.01)
    assert result["phases"] == [0, 0.25, 0.5, 0.75]


def test_mean_and_span():
    result = restart.figures(np.array([-100, 0, 100, 200, 300, 400, 500, 600]) * 1e-12, T, phases=8)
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
        restart.figures(np.zeros(restart.PHASES - 1), T)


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
