"""Short transistor run: VCO cycles per feedback period and the sign of the loop's correction."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))

import shortrun  # noqa: E402
from measure import MeasureError, ModulatorLog  # noqa: E402

FREF = 100e6
NINT = 26
VDD = 1.8
RESET = 26
VARACTOR = 2e-12
TOTAL_CAPACITANCE = 120e-12 + 3e-12 + 1.5e-12 + VARACTOR
PATTERN = [1, -2, 0, 3, -1, 4, -3, 0, 2, -1, 1, 0]


def codes(lengths):
    p = [math.ceil(n / 4) for n in lengths]
    return np.array(p) - 1, np.array([4 * q - n for q, n in zip(p, lengths)])


def record(pattern=PATTERN, periods=10, late=None, vctrl_slope=0.0, start=20e-9, fvco=2.635e9, ripple=0.0):
    """Tank sine, feedback pulses after the set number of VCO cycles, and the modulator's log."""
    period = 1 / fvco
    lengths = [RESET] + [NINT + y for y in pattern[: periods - 1]]
    edges = [start]
    for n in lengths:
        edges.append(edges[-1] + n * period)
    edges = np.array(edges)
    if late is not None:
        edges[late:] += period            # one period a cycle too long from here on
    time = np.sort(np.concatenate([np.arange(0, edges[-1] + 5e-9, 3e-12), np.arange(1e-12, edges[-1] + 5e-9, 7e-12)]))
    # tank crosses zero upward 20 ps before each counted edge time
    phase = 2 * np.pi * (time - (start - 20e-12)) / period
    p = 0.9 + 0.4 * np.sin(phase)
    n = 0.9 - 0.4 * np.sin(phase)
    fb = np.zeros_like(time)
    for edge in edges:
        fb += VDD * np.clip((time - edge) / 40e-12 + 0.5, 0, 1) * np.clip((edge + 1.2e-9 - time) / 40e-12 + 0.5, 0, 1)
    integrator = 0.85 + vctrl_slope * np.clip(time - start, 0, None)
    # a bump in each period, zero at its feedback edges
    k = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
    inside = (time >= edges[0]) & (time <= edges[-1])
    integrator += inside * ripple * np.sin(np.pi * (time - edges[k]) / (edges[k + 1] - edges[k])) ** 2
    wave = {"time": time, "v(fb)": fb, "i(vdd)": -0.01 * np.ones_like(time),
            **{name: integrator.copy() for name in shortrun.FILTER_COLUMNS},
            "v(xcore.p)": p, "v(xcore.n)": n}
    y = np.array(pattern[: len(edges)])
    p_m1, s = codes(NINT + y)
    log = ModulatorLog(time=edges + 1e-12, y=y, p_m1=p_m1, s=s)
    return wave, log


def test_counts_match_the_modulator():
    wave, log = record()
    figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)
    assert figures["periods"] == 10
    assert figures["count_errors"] == 0
    assert list(figures["_expected"]) == [RESET] + [NINT + y for y in PATTERN[:9]]


@pytest.mark.parametrize("late", [1, 9])
def test_one_long_period_is_one_error(late):
    wave, log = record(late=late)
    figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)
    assert figures["count_errors"] == 1


def test_latency_off_by_one_shows_errors():
    wave, log = record()
    figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR, latency=0)
    assert figures["count_errors"] >= 5


def test_inverted_tank_counts_the_same_whole_cycles():
    # inverting the tank moves each counted edge by half a cycle, never across a feedback edge here
    wave, log = record()
    swapped = dict(wave, **{"v(xcore.p)": wave["v(xcore.n)"], "v(xcore.n)": wave["v(xcore.p)"]})
    assert shortrun.judge(swapped, log, NINT, RESET, FREF, VDD, +1, VARACTOR)["count_errors"] == 0


@pytest.mark.parametrize("slope, sign, right", [(1e5, +1, 1), (1e5, -1, 0), (-1e5, -1, 1), (-1e5, +1, 0)])
def test_correction_sign(slope, sign, right):
    wave, log = record(vctrl_slope=slope)
    figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, sign, VARACTOR)
    assert figures["correction_right"] == right


def test_correction_size_known_answer():
    # every filter node rises 1 mV/ns: from edge 2 to the last edge the charge grows by the total capacitance
    # times the voltage step
    wave, log = record(vctrl_slope=1e6)
    figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)
    edges = shortrun.rising_edges(wave["time"], wave["v(fb)"], 0.9, 0.45)
    expected = TOTAL_CAPACITANCE * 1e6 * (edges[-1] - edges[2])
    assert figures["correction_fc"] == pytest.approx(expected * 1e15, rel=1e-3)


def test_charge_moved_between_capacitors_is_no_correction():
    # C1 falls while C2 rises by the same charge: the filter's total stays, so nothing was corrected
    wave, log = record()
    time = wave["time"]
    ramp = 1e6 * np.clip(time - 20e-9, 0, None)
    wave["v(xcore.xlpf.zero)"] = 0.85 - ramp * 3e-12 / 120e-12
    wave["v(vcp)"] = 0.85 + ramp
    figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)
    assert abs(figures["correction_fc"]) < 1.0
    assert figures["correction_right"] == 0


def test_varactor_load_counts_on_vctrl():
    # only vctrl moves: the charge is (C3 + varactor) times its step, so doubling the load adds its share
    wave, log = record()
    time = wave["time"]
    wave["v(vctrl)"] = 0.85 + 1e7 * np.clip(time - 20e-9, 0, None)
    edges = shortrun.rising_edges(time, wave["v(fb)"], 0.9, 0.45)
    step = 1e7 * (edges[-1] - edges[2])
    for load in (2e-12, 4e-12):
        figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, load)
        assert figures["correction_fc"] == pytest.approx((1.5e-12 + load) * step * 1e15, rel=1e-3)


def test_negative_varactor_load_fails():
    wave, log = record()
    with pytest.raises(MeasureError):
        shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, -1e-12)


@pytest.mark.parametrize("ripple", [0.02, -0.02])
def test_ripple_within_periods_does_not_count(ripple):
    # 20 mV bumps inside each period on every filter node, no trend: no correction, either sign of bump
    wave, log = record(ripple=ripple)
    figures = shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)
    assert abs(figures["correction_fc"]) < 5
    assert figures["correction_right"] == 0


def test_small_move_is_not_a_correction():
    wave, log = record(vctrl_slope=1e3)
    assert shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)["correction_right"] == 0


def test_power_known_answer():
    wave, log = record()
    assert shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)["power_mw"] == pytest.approx(18.0)


def test_missing_column_fails():
    wave, log = record()
    del wave["v(xcore.p)"]
    with pytest.raises(MeasureError):
        shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)


def test_dead_tank_fails():
    wave, log = record()
    wave["v(xcore.p)"] = np.full_like(wave["time"], 0.9)
    wave["v(xcore.n)"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(MeasureError):
        shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)


def test_log_starting_late_fails():
    wave, log = record()
    cut = ModulatorLog(time=log.time[1:], y=log.y[1:], p_m1=log.p_m1[1:], s=log.s[1:])
    with pytest.raises(MeasureError):
        shortrun.judge(wave, cut, NINT, RESET, FREF, VDD, +1, VARACTOR)


def test_codes_disagreeing_with_y_fail():
    wave, log = record()
    log.s[3] = (log.s[3] + 1) % 4
    with pytest.raises(MeasureError):
        shortrun.judge(wave, log, NINT, RESET, FREF, VDD, +1, VARACTOR)


def test_bad_sign_argument_fails():
    wave, log = record()
    with pytest.raises(MeasureError):
        shortrun.judge(wave, log, NINT, RESET, FREF, VDD, 0.85, 0)
