"""The measured tuning: PCHIP through each band measured over the control range, other bands from their
neighbours' varactor part."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.vco import MeasuredTuning  # noqa: E402

LEVELS = np.round(np.arange(0.3, 1.4001, 0.05), 4)
VMID = 0.85
L_TANK = 1.2e-9


def s_curve(v):
    """A varactor edge near 1 V on a rising background: K of 62, 131, 160 and 82 MHz/V at 0.35, 0.85, 1.0 and
    1.35 V, the shape of a band measured at fast."""
    return 2.6e9 + 25e6 * np.tanh((v - 1.0) / 0.25) + 60e6 * (v - 0.85)


def s_gain(v):
    return 25e6 / 0.25 / np.cosh((v - 1.0) / 0.25) ** 2 + 60e6


def quadratic_gain(v):
    points = [0.3, VMID, 1.4]
    return np.polyval(np.polyder(np.polyfit(points, s_curve(np.array(points)), 2)), v)


@pytest.mark.parametrize("lock", [0.35, 0.85, 1.0, 1.05, 1.35])
def test_s_curve_read_right_where_a_quadratic_is_not(lock):
    tuning = MeasuredTuning({12: (LEVELS, s_curve(LEVELS))}, {}, VMID)
    # the case is one a three-point quadratic gets wrong by more than 5% at most of these lock points
    if lock != 0.35:
        assert abs(quadratic_gain(lock) / s_gain(lock) - 1) > 0.05
    assert tuning.gain(12, lock) == pytest.approx(s_gain(lock), rel=0.01)
    assert tuning.frequency(12, lock) == pytest.approx(s_curve(lock), abs=50e3)
    frequency = float(s_curve(lock))
    assert tuning.vctrl_for(12, frequency) == pytest.approx(lock, abs=1e-4)


def tank(band, v, unit=14e-15, swing=0.01):
    varactor = 0.5e-12 - 0.3e-12 * np.tanh((v - 0.9) / 0.3) * (1 + swing * band)
    return 1 / (2 * np.pi * np.sqrt(L_TANK * (2.6e-12 + unit * band + varactor)))


@pytest.mark.parametrize("low, high", [(10, 18), (18, 10)])
def test_other_bands_from_their_own_vmid_and_neighbours(low, high):
    curves = {b: (LEVELS, tank(b, LEVELS)) for b in (low, 14, high)}
    middles = {b: float(tank(b, VMID)) for b in range(10, 19)}
    tuning = MeasuredTuning(curves, middles, VMID)
    assert tuning.bands == list(range(10, 19))
    for band in (11, 13, 16, 17):
        for v in (0.35, 0.7, VMID, 1.1, 1.35):
            assert tuning.frequency(band, v) == pytest.approx(tank(band, v), abs=0.3e6)
            step = (tank(band, v + 1e-4) - tank(band, v - 1e-4)) / 2e-4
            assert tuning.gain(band, v) == pytest.approx(step, rel=0.01)
    # a band measured at vmid alone keeps its own f(vmid) exactly
    assert tuning.frequency(13, VMID) == pytest.approx(tank(13, VMID), rel=1e-12)


def test_tuning_refuses_bad_measurements():
    good = {12: (LEVELS, s_curve(LEVELS))}
    falling = {12: (LEVELS, s_curve(LEVELS)[::-1])}
    short = {12: (LEVELS[LEVELS <= 1.2], s_curve(LEVELS[LEVELS <= 1.2]))}
    few = {12: (LEVELS[:3], s_curve(LEVELS[:3]))}
    for curves in (falling, short, few, {}):
        with pytest.raises(ValueError):
            MeasuredTuning(curves, {}, VMID)
    # a higher band that is not lower in frequency
    with pytest.raises(ValueError):
        MeasuredTuning(good, {13: 2.7e9}, VMID)
    tuning = MeasuredTuning(good, {}, VMID)
    with pytest.raises(ValueError):
        tuning.frequency(12, 1.5)
    with pytest.raises(ValueError):
        tuning.vctrl_for(12, 2.8e9)
    with pytest.raises(KeyError):
        tuning.gain(13, VMID)
