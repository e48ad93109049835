"""The slow-noise measurement on tank signals with known answers, the oscillator's bench copy, and garbled
inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import scripts  # noqa: E402

slow = scripts.load("slow_noise", "benches/model/slow_noise.py")

CARRIER = 2.6e9
F_MOD = 2e6


def tank(deviation_hz, current_peak, phase=0.3, f_mod=F_MOD, stop=0.6e-6, step=5e-12, drift=0.0, seed=1):
    """v(p), v(n) of a tank whose frequency is f0 + Δf·cos(ωt + θ) (+ a slow drift), and a tail current
    I0 + I·cos(ωt + θ) with a large ripple at 2 f0 on it. Time points are jittered like a simulator's."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(step * (0.6 + 0.8 * rng.random(int(stop / step))))
    omega = 2 * np.pi * f_mod
    excess = deviation_hz / f_mod * np.sin(omega * time + phase) + np.pi * drift * time ** 2
    theta = 2 * np.pi * CARRIER * time + excess
    vp = 0.53 + 0.45 * np.sin(theta)
    vn = 0.53 - 0.45 * np.sin(theta)
    current = 3.6e-3 + current_peak * np.cos(omega * time + phase) + 0.8e-3 * np.cos(2 * theta)
    return time, vp, vn, current


# Sideband by phase demodulation

def test_sideband_reads_a_known_fm():
    deviation, current = 0.3e6, 100e-6          # K = +3 MHz/mA
    time, vp, vn, i = tank(deviation, current)
    found = slow.sideband(time, vp, vn, i, F_MOD, start=40e-9, periods=1)
    beta = deviation / F_MOD
    assert found.carrier == pytest.approx(CARRIER, rel=1e-6)
    assert abs(found.phase) == pytest.approx(beta, rel=0.01)
    assert found.measured_dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.1)
    assert abs(found.current) == pytest.approx(current, rel=0.01)
    assert found.gain.real == pytest.approx(3e9, rel=0.01)
    assert abs(found.gain.imag) < 0.02 * 3e9
    assert found.predicted_dbc(3e9) == pytest.approx(found.measured_dbc, abs=0.1)
    # a factor of 2 in the sensitivity is 6 dB
    assert found.predicted_dbc(6e9) - found.measured_dbc == pytest.approx(6.02, abs=0.1)


def test_sideband_keeps_the_sign():
    time, vp, vn, i = tank(-0.3e6, 100e-6, phase=1.1)
    found = slow.sideband(time, vp, vn, i, F_MOD, start=40e-9, periods=1)
    assert found.gain.real == pytest.approx(-3e9, rel=0.01)
    # swapped sides of the tank read the same FM: the phase of v(p) − v(n) is only shifted by π
    swapped = slow.sideband(time, vn, vp, i, F_MOD, start=40e-9, periods=1)
    assert swapped.gain.real == pytest.approx(-3e9, rel=0.01)


def test_sideband_with_a_slow_drift():
    time, vp, vn, i = tank(0.2e6, 80e-6, drift=2e12)
    found = slow.sideband(time, vp, vn, i, F_MOD, start=40e-9, periods=1)
    assert found.gain.real == pytest.approx(0.2e6 / 80e-6, rel=0.02)


@pytest.mark.parametrize("cut", ["short", "still", "flat"])
def test_sideband_refuses_a_short_or_dead_wave(cut):
    time, vp, vn, i = tank(0.3e6, 100e-6)
    if cut == "short":
        keep = time < 200e-9
        time, vp, vn, i = time[keep], vp[keep], vn[keep], i[keep]
    elif cut == "still":
        vp, vn = np.full_like(vp, 0.53), np.full_like(vn, 0.53)
    else:
        i = np.full_like(i, 3.6e-3)
    with pytest.raises(slow.SlowNoiseError):
        slow.sideband(time, vp, vn, i, F_MOD, start=40e-9, periods=1)


# Held levels and step sensitivities

def test_held_level_frequency_and_current():
    time, vp, vn, i = tank(0.0, 0.0, stop=30e-9)
    frequency, current, common = slow.held_level(time, vp, vn, i, start=10e-9, cycles=12)
    assert frequency == pytest.approx(CARRIER, rel=1e-6)
    assert current == pytest.approx(3.6e-3, rel=1e-3)
    assert common == pytest.approx(0.53, rel=1e-4)
    with pytest.raises(slow.SlowNoiseError):
        slow.held_level(time, vp, vn, i, start=28e-9, cycles=12)


def test_step_sensitivity_signs_and_order():
    assert slow.step_sensitivity((2.6e9, 3.5e-3), (2.5997e9, 3.6e-3)) == pytest.approx(-3e9)
    assert slow.step_sensitivity((2.5997e9, 3.6e-3), (2.6e9, 3.5e-3)) == pytest.approx(-3e9)
    assert slow.step_sensitivity((2.6e9, 0), (2.601e9, 0), stimulus=0.06) == pytest.approx(1e6 / 0.06)
    with pytest.raises(slow.SlowNoiseError):
        slow.step_sensitivity((2.6e9, 3.6e-3), (2.601e9, 3.6e-3))


def test_cycle_means_of_a_ramp():
    time = np.linspace(0, 10, 1001)
    means = slow.cycle_means(time, 2 * time, np.array([1.05, 2.05, 4.55]))
    assert means == pytest.approx([3.1, 6.6])


# Spectra

def test_spectrum_and_grid(tmp_path):
    path = tmp_path / "noise_total.txt"
    f = np.logspace(3, 8, 51)
    path.write_text(" frequency onoise_spectrum\n" + "".join(f" {x:.6e} {1e3 / np.sqrt(x):.6e}\n" for x in f))
    freq, psd = slow.spectrum(path)
    assert psd[0] == pytest.approx(1e6 / 1e3)
    grid = np.array([1e4, 1e5, 1e6])
    assert slow.on_grid(grid, freq, psd) == pytest.approx(1e6 / grid, rel=1e-6)
    with pytest.raises(slow.SlowNoiseError):
        slow.on_grid(np.array([10.0, 1e4]), freq, psd)


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n", " frequency onoise_spectrum\n 1 x\n 2 3\n",
                                  " frequency other\n 1 2\n 3 4\n", " frequency onoise_spectrum\n 2 1\n 1 1\n",
                                  " frequency onoise_spectrum\n 1 nan\n 2 1\n"])
def test_spectrum_refuses_garbled(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(slow.SlowNoiseError):
        slow.spectrum(path)


def test_missing_wave(tmp_path):
    with pytest.raises(slow.SlowNoiseError):
        slow.read_wave(tmp_path / "sine.txt", ("time", "v(p)"))


def test_jitter_of_white_fm_outside_the_loop():
    f = np.logspace(4, np.log10(5e7), 400)
    level = 100.0
    found = slow.jitter(f, np.full_like(f, level), CARRIER, point=None)
    expected = np.sqrt(level * (1 / 1e4 - 1 / 5e7)) / (2 * np.pi * CARRIER)
    assert found == pytest.approx(expected, rel=0.01)
    # the loop takes what lies well inside its bandwidth, and leaves what lies above it
    above = np.sqrt(level * (1 / 2e6 - 1 / 5e7)) / (2 * np.pi * CARRIER)
    assert above < slow.jitter(f, np.full_like(f, level), CARRIER) < 0.5 * found


# The oscillator's bench copy

CELL = """.subckt vco vdd vss p n vctrl en ib tref
xpdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
xfilter pg tg vss sky130_fd_pr__res_xhigh_po w=0.35 l=60  ; comment
xtaila td tg vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5
xtailb td tg vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5
xpark t en td vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15
xrl2 tref ta vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrl1 ta vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrb1p g1p ta vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.9
xrb1n ta g1n vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.9
xrb2p g2p tref vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.4
xrb2n g2n tref vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.4
.ends vco
"""


def test_bench_copy_reads_the_netlist():
    copy = slow.bench_copy(CELL)
    assert copy.taps == ("ta", "tref")
    assert copy.gates == {"ta": ("g1p", "g1n"), "tref": ("g2p", "g2n")}
    assert ".subckt vco_bench vdd vss p n vctrl en ib tref tail_gate tg tail_current ta g1p g1n g2p g2n" in copy.text
    assert "xtaila tail_drain tail_gate vdd vdd" in copy.text
    assert "vtail_sense tail_drain td 0" in copy.text
    lines = ["xbias a b", "xvco vdd 0 p n vctrl en ib_vco tref vco", "vcontrol vctrl 0 dc 0.85"]
    placed, nets = slow.place_copy(lines, copy)
    assert placed[1] == ("xvco vdd 0 p n vctrl en ib_vco tref tail_gate tail_filter tail_current tap_ta "
                         "gate_g1p gate_g1n gate_g2p gate_g2n vco_bench")
    assert nets == {"ta": "tap_ta", "tref": "tref"}


@pytest.mark.parametrize("change", [("xtaila", "xtop"), ("xtailb td tg", "xtailb td tq"), ("xrb", "xrc"),
                                    ("xrb1n ta g1n", "xrb1n tb g1n")])
def test_bench_copy_refuses(change):
    text = CELL.replace(*change)
    if change[0] == "xtaila":
        text = text.replace("xtailb", "xtop2")
    with pytest.raises(slow.SlowNoiseError):
        slow.bench_copy(text)


def test_place_copy_refuses_a_missing_instance():
    copy = slow.bench_copy(CELL)
    with pytest.raises(slow.SlowNoiseError):
        slow.place_copy(["xbias a b"], copy)
    with pytest.raises(slow.SlowNoiseError):
        slow.place_copy(["xvco vdd 0 p n vco"], copy)
