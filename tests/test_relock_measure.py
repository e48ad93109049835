"""Relock bench: corrected error, settling time, worst pick and the model's wake on known cases."""
import math

import numpy as np
import pytest

from scripts import ROOT, load

run = load("relock_run", "benches/relock/run.py")

from model.network import Filter  # noqa: E402
from model.vco import Tuning  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
N = 25.35
T_VCO = T_REF / N


# corrected error

def test_corrected_error_removes_the_pattern_and_the_lag():
    counts = np.array([25, 26, 25, 27, 24, 25, 26, 25, 25, 26])
    references = np.arange(len(counts)) * T_REF
    lag = 1.2e-9
    step = 0.3e-9
    pattern = np.concatenate(([0.0], np.cumsum(counts[:-1] - N))) * T_VCO
    edges = references + lag + pattern + step
    errors = run.corrected_errors(edges, references, counts, N, lag)
    assert errors == pytest.approx(np.full(len(counts), step), abs=1e-15)
    # a pattern taken with the wrong sign leaves up to several VCO periods
    wrong = run.corrected_errors(edges, references, 2 * N - counts, N, lag)
    assert np.max(np.abs(wrong - step)) > T_VCO


def test_corrected_error_garbled_input_fails():
    with pytest.raises(run.BenchError):
        run.corrected_errors([1e-9, 2e-9], [0.0], [25], N, 0.0)
    with pytest.raises(run.BenchError):
        run.corrected_errors([1e-9, float("nan")], [0.0, 1e-8], [25], N, 0.0)


# settling time

def decay(first=400e-12, tau=200e-9, count=400, sign=1.0):
    times = 1e-6 + np.arange(count) * T_REF
    return times, sign * first * np.exp(-(times - times[0]) / tau)


def test_settling_time_known_answer():
    times, errors = decay()
    crossing = times[0] + 200e-9 * math.log(400 / 50)
    found = run.settling_time(times, errors)
    assert crossing <= found < crossing + T_REF
    # the same decay from below settles at the same edge
    assert run.settling_time(*decay(sign=-1.0)) == found


def test_settling_time_waits_for_the_last_excursion():
    times, errors = decay()
    errors = errors.copy()
    errors[200] = -60e-12
    assert run.settling_time(times, errors) == pytest.approx(times[201])


def test_settling_time_already_settled():
    times, errors = decay(first=20e-12)
    assert run.settling_time(times, errors) == times[0]


@pytest.mark.parametrize("times, errors", [
    ([], []),
    ([1e-6, 2e-6], [1e-12]),
    ([1e-6, float("nan")], [1e-12, 1e-12]),
    ([2e-6, 1e-6], [1e-12, 1e-12]),
])
def test_settling_time_garbled_input_fails(times, errors):
    with pytest.raises(run.BenchError):
        run.settling_time(times, errors)


def test_not_settled_by_the_end_fails():
    times, errors = decay(tau=5e-6)
    with pytest.raises(run.BenchError):
        run.settling_time(times, errors)


# worst pick and the leakage

def test_worst_in_both_orders():
    assert run.worst([(1.3e-6, "nominal"), (1.8e-6, "low gain")]) == (1.8e-6, "low gain")
    assert run.worst([(1.8e-6, "low gain"), (1.3e-6, "nominal")]) == (1.8e-6, "low gain")
    with pytest.raises(run.BenchError):
        run.worst([(1.3e-6, "nominal"), (float("nan"), "low gain")])
    with pytest.raises(run.BenchError):
        run.worst([])


def test_largest_leak_both_signs_and_orders():
    volts = [0.2, 0.3, 0.85, 1.4, 1.5]
    amps = [-9e-9, 0.2e-9, -0.6e-9, 0.5e-9, 9e-9]
    assert run.largest_leak(volts, amps) == (0.85, -0.6e-9)
    assert run.largest_leak(volts[::-1], amps[::-1]) == (0.85, -0.6e-9)
    with pytest.raises(run.BenchError):
        run.largest_leak([0.85, 0.9], [1e-9])
    with pytest.raises(run.BenchError):
        run.largest_leak([0.1, 2.0], [1e-9, 1e-9])


# the model's wake

K_VCO = 75e6
V_LOCK = 0.85


def blocks():
    rows = [(15, v, N * F_REF + K_VCO * (v - V_LOCK)) for v in (0.7, 0.85, 1.0)]
    return dict(band=15, tuning=Tuning.from_points(rows), vlock=V_LOCK, k_vco=K_VCO,
                network=Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12, 0.6e-12), reset_delay=150e-12)


@pytest.fixture(scope="module")
def cases():
    parts = blocks()
    return {key: run.relock(parts, gain, leakage, restart)
            for key, (gain, leakage, restart) in {"clean": (1.0, 0.0, 0.0), "nominal": (1.0, 0.0, 0.4e-9),
                                                  "low": (0.75, 0.0, 0.4e-9),
                                                  "leak": (1.0, 5e-9, 0.0)}.items()}


def test_clean_wake_settles_at_its_first_edge(cases):
    # wake request, release 110 ns later, first fb edge one period after that plus the lag
    result = cases["clean"]
    assert abs(result["first_error"]) < 5e-12
    assert result["relock"] == pytest.approx(12 * T_REF + result["lag"], abs=1e-12)


def test_restart_error_takes_the_loop_time_and_low_gain_longer(cases):
    nominal, low = cases["nominal"], cases["low"]
    assert nominal["first_error"] == pytest.approx(0.4e-9, abs=5e-12)
    assert 0.5e-6 < nominal["relock"] < 3e-6
    assert low["relock"] > nominal["relock"]


def test_leakage_moves_vctrl_down_by_its_charge(cases):
    # 5 nA out of vcp for 100 us on about 125 pF: near -4 mV, less what the park itself moves
    drift = cases["leak"]["drift"] - cases["clean"]["drift"]
    assert drift == pytest.approx(-5e-9 * 100e-6 / 125.1e-12, rel=0.05)
    assert cases["leak"]["frequency_drift"] < 0
