"""Spur and mismatch measurement of the pump bench (benches/pump/spur.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "pump"))

import spur  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pump"
F_REF = 100e6
PERIOD = 1 / F_REF


def record(amplitude=1e-3, harmonic=1, drift=0.0, settle=0.0, phase=0.4, stop=60e-9, points=6001):
    time = np.linspace(0, stop, points)
    signal = (0.85 + amplitude * np.cos(2 * np.pi * harmonic * F_REF * time + phase)
              + drift * time + settle * np.exp(-time / 33e-9))
    return time, signal


# known answers

def test_known_ripple_gives_known_spur():
    # 1 mV at 100 MHz through 75 MHz/V: beta = 7.5e-4, spur 20 log10(3.75e-4) = -68.52 dBc
    time, signal = record()
    amplitudes, _ = spur.harmonics(time, signal, 20e-9, PERIOD, 3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.01)
    levels = spur.spur_levels(amplitudes, 75e6, F_REF)
    assert levels[0] == pytest.approx(-68.52, abs=0.1)
    assert np.all(levels[1:] < -100)


def test_twice_the_ripple_or_gain_reads_6_db_higher():
    time, signal = record(amplitude=2e-3)
    amplitudes, _ = spur.harmonics(time, signal, 20e-9, PERIOD, 3)
    assert spur.spur_levels(amplitudes, 75e6, F_REF)[0] == pytest.approx(-62.50, abs=0.1)
    time, signal = record()
    amplitudes, _ = spur.harmonics(time, signal, 20e-9, PERIOD, 3)
    assert spur.spur_levels(amplitudes, 150e6, F_REF)[0] == pytest.approx(-62.50, abs=0.1)


def test_second_harmonic_is_divided_by_its_own_frequency():
    # 1 mV at 200 MHz: beta = 75e6 * 1e-3 / 200e6, spur -74.54 dBc at k = 2
    time, signal = record(harmonic=2)
    amplitudes, _ = spur.harmonics(time, signal, 20e-9, PERIOD, 3)
    levels = spur.spur_levels(amplitudes, 75e6, F_REF)
    assert levels[1] == pytest.approx(-74.54, abs=0.1)
    assert spur.worst_spur(levels) == (pytest.approx(-74.54, abs=0.1), 2)


def test_drift_and_settling_stay_out_of_the_harmonics():
    time, signal = record(drift=2e4, settle=0.02)
    amplitudes, slope = spur.harmonics(time, signal, 20e-9, PERIOD, 3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.02)
    assert np.all(amplitudes[1:] < 2e-5)
    time, signal = record(amplitude=0.0, drift=-5e4)
    amplitudes, slope = spur.harmonics(time, signal, 20e-9, PERIOD, 3)
    assert slope == pytest.approx(-5e4, rel=0.01)
    assert np.all(amplitudes < 1e-6)


def test_recorded_ripple_case():
    # a pump-like sawtooth: 160 fC into 3 pF each period, drained evenly; fundamental 2/pi of half the step
    wave = spur.read_wave(CASES / "sawtooth.txt", ("time", "v(vctrl)"))
    amplitudes, _ = spur.harmonics(wave["time"], wave["v(vctrl)"], 20e-9, PERIOD, 3)
    step = 160e-15 / 3e-12
    assert amplitudes[0] == pytest.approx(step / math.pi, rel=0.02)
    assert amplitudes[1] == pytest.approx(step / (2 * math.pi), rel=0.02)


# worst picks, both orders

def test_worst_spur_in_both_orders():
    assert spur.worst_spur([-60.0, -50.0]) == (-50.0, 2)
    assert spur.worst_spur([-50.0, -60.0]) == (-50.0, 1)


def test_worst_mismatch_keeps_sign_in_both_orders():
    assert spur.worst_mismatch([0.5, -1.5]) == -1.5
    assert spur.worst_mismatch([-1.5, 0.5]) == -1.5
    assert spur.worst_mismatch([1.5, -0.5]) == 1.5
    assert spur.worst_mismatch([-0.5, 1.5]) == 1.5


def test_mismatch_sign():
    assert spur.mismatch_pct(102e-6, 100e-6) == pytest.approx(1.9802, abs=1e-3)
    assert spur.mismatch_pct(100e-6, 102e-6) == pytest.approx(-1.9802, abs=1e-3)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(spur.SpurError):
        spur.read_wave(tmp_path / "none.txt", ("time", "v(vctrl)"))


def test_missing_column_fails():
    with pytest.raises(spur.SpurError, match="no column"):
        spur.read_wave(CASES / "sawtooth.txt", ("time", "v(vcp)"))


def test_garbled_value_fails():
    with pytest.raises(spur.SpurError, match="not a number"):
        spur.read_wave(CASES / "garbled.txt", ("time", "v(vctrl)"))


def test_short_row_fails():
    with pytest.raises(spur.SpurError, match="columns"):
        spur.read_wave(CASES / "short_row.txt", ("time", "v(vctrl)"))


def test_window_outside_the_record_fails():
    time, signal = record(stop=40e-9, points=4001)
    with pytest.raises(spur.SpurError, match="outside"):
        spur.harmonics(time, signal, 20e-9, PERIOD, 3)


def test_non_finite_or_unordered_input_fails():
    time, signal = record()
    signal[100] = np.nan
    with pytest.raises(spur.SpurError):
        spur.harmonics(time, signal, 20e-9, PERIOD, 3)
    time, signal = record()
    time[200] = time[199]
    with pytest.raises(spur.SpurError, match="rise"):
        spur.harmonics(time, signal, 20e-9, PERIOD, 3)


def test_bad_gain_or_amplitudes_fail():
    with pytest.raises(spur.SpurError):
        spur.spur_levels([1e-3], 0.0, F_REF)
    with pytest.raises(spur.SpurError):
        spur.spur_levels([float("nan")], 75e6, F_REF)
    with pytest.raises(spur.SpurError):
        spur.spur_levels([], 75e6, F_REF)
    with pytest.raises(spur.SpurError, match="narrow-band"):
        spur.spur_levels([1.0], 75e6, F_REF)


def test_empty_picks_fail():
    with pytest.raises(spur.SpurError):
        spur.worst_spur([])
    with pytest.raises(spur.SpurError):
        spur.worst_mismatch([])
    with pytest.raises(spur.SpurError):
        spur.mismatch_pct(0.0, 100e-6)
