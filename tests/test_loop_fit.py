"""Loop bench's own arithmetic: lock voltage from the fit, pump code from the gain, reference placement."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))

import run  # noqa: E402

TARGET = 2.635e9


def curve(vctrl, f0=2.62e9, gain=80e6, curvature=-5e6):
    x = np.asarray(vctrl) - run.FIT_GUESS
    return f0 + gain * x + curvature * x**2


def test_lock_voltage_known_answer():
    points = [0.75, 0.85, 0.95]
    vlock, (curvature, gain, offset) = run.lock_voltage(points, curve(points), TARGET)
    assert curve(vlock) == pytest.approx(TARGET, rel=1e-9)
    assert gain == pytest.approx(80e6, rel=1e-6)
    assert curvature == pytest.approx(-5e6, rel=1e-6)
    assert offset == pytest.approx(2.62e9, rel=1e-12)


def test_lock_voltage_falls_with_a_faster_oscillator():
    points = [0.75, 0.85, 0.95]
    slow, _ = run.lock_voltage(points, curve(points, f0=2.60e9), TARGET)
    fast, _ = run.lock_voltage(points, curve(points, f0=2.64e9), TARGET)
    assert slow > 0.85 > fast


def test_points_in_either_order_give_the_same_answer():
    points = [0.75, 0.85, 0.95]
    forward, _ = run.lock_voltage(points, curve(points), TARGET)
    backward, _ = run.lock_voltage(points[::-1], curve(points[::-1]), TARGET)
    assert forward == pytest.approx(backward, abs=1e-12)


def test_target_out_of_reach_fails():
    points = [0.75, 0.85, 0.95]
    with pytest.raises(run.BenchError):
        run.lock_voltage(points, curve(points, f0=2.40e9), TARGET)


@pytest.mark.parametrize("bad", [[2.6e9, float("nan"), 2.62e9], [2.6e9, 0.0, 2.62e9], [2.6e9, 2.61e9]])
def test_garbled_frequencies_fail(bad):
    with pytest.raises(run.BenchError):
        run.lock_voltage([0.75, 0.85, 0.95][: len(bad)], bad, TARGET)


def test_pump_code_known_answer():
    # 133 uA for 75 MHz/V is code 13; half the gain asks for twice the current, clipped at 31
    assert run.pump_code(75e6) == 13
    assert run.pump_code(100e6) == 5
    assert run.pump_code(37.5e6) == 31
    assert run.pump_code(300e6) == 0


def test_first_reference_leads_fb_by_the_lag():
    edge = run.first_reference(30e-9, 1.2e-9)
    assert edge == pytest.approx(28.8e-9)
    # a lag that would put the edge before the release moves it a whole period later
    late = run.first_reference(run.RELEASE + 1e-9, 1.2e-9)
    assert late == pytest.approx(run.RELEASE + 1e-9 - 1.2e-9 + 1 / run.F_REF)
