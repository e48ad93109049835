"""Short transistor run: VCO cycles per feedback period, the correction after each reference step, the start."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))

import shortrun  # noqa: E402
from measure import MeasureError, ModulatorLog  # noqa: E402

FREF = 100e6
TREF = 1 / FREF
NINT = 26
NTARGET = 26.35
FVCO = NTARGET * FREF
VDD = 1.8
RESET = 26
PATTERN = [1, -2, 0, 3, -1, 4, -3, 0, 2, -1, 1, 0]
CAPACITANCE = {"zero": 120e-12, "vcp": 3e-12, "vctrl": 2.1e-12}
TOTAL = sum(CAPACITANCE.values())
I_UP = 133e-6
LAG = 1.2e-9
BLEED = I_UP * LAG / TREF              # the bleed that the lag balances
STEPS = ((1, 100e-12), (5, -200e-12))
READ = 1.5e-9
SHARE = 0.5
VSTART = 0.85
START = 20e-9


def codes(lengths):
    p = [math.ceil(n / 4) for n in lengths]
    return np.array(p) - 1, np.array([4 * q - n for q, n in zip(p, lengths)])


def record(periods=10, late=None, gain=1.0, lag=LAG, steps=STEPS, vstart=VSTART, pattern=PATTERN, catch=False):
    """Tank sine, feedback edges after the set number of VCO cycles, the reference with its steps, and a
    filter whose charge jumps by gain·I_up·(t_fb − t_ref) at each fb edge and falls with the bleed."""
    period = 1 / FVCO
    lengths = [RESET] + [NINT + y for y in pattern[: periods - 1]]
    fb = [START]
    for n in lengths:
        fb.append(fb[-1] + n * period)
    fb = np.array(fb)
    if late is not None:
        fb[late:] += period            # one period a cycle too long from here on
    ref = START - lag + TREF * np.arange(len(fb) + 2)
    for index, delay in steps:
        ref[index:] += delay
    # the edge that released the dividers, a period and some before the first compared one
    released = [ref[0] - TREF - 0.7e-9] if catch else []
    end = fb[-1] + 5e-9
    time = np.sort(np.concatenate([np.arange(0, end, 3e-12), np.arange(1e-12, end, 7e-12)]))
    # tank crosses zero upward 20 ps before each counted edge time
    phase = 2 * np.pi * (time - (START - 20e-12)) / period
    p = 0.9 + 0.4 * np.sin(phase)
    n = 0.9 - 0.4 * np.sin(phase)

    def pulses(edges, width):
        wave = np.zeros_like(time)
        for edge in edges:
            wave += VDD * np.clip((time - edge) / 40e-12 + 0.5, 0, 1) * np.clip((edge + width - time) / 40e-12 + 0.5, 0, 1)
        return wave

    # charge: a step at each fb edge, the bleed all the time, both scaled by the pump's gain
    charge = np.full_like(time, TOTAL * vstart)
    for f, r in zip(fb, ref):
        charge += gain * I_UP * (f - r) * (time >= f)
    charge -= gain * BLEED * np.clip(time - ref[0], 0, None)
    level = charge / TOTAL
    wave = {"time": time, "v(fb)": pulses(fb, 1.2e-9), "v(ref)": pulses(np.concatenate((released, ref)), 0.5 * TREF),
            "i(vdd)": -0.01 * np.ones_like(time), "v(xcore.p)": p, "v(xcore.n)": n,
            **{name: level.copy() for name in shortrun.FILTER_COLUMNS}}
    y = np.array(pattern[: len(fb)])
    p_m1, s = codes(NINT + y)
    log = ModulatorLog(time=fb + 1e-12, y=y, p_m1=p_m1, s=s)
    return wave, log, fb, ref


def judge(wave, log, **options):
    settings = dict(capacitance=CAPACITANCE, i_up=I_UP, i_bleed=BLEED, steps=STEPS, lag=LAG, vctrl_start=VSTART,
                    n_target=NTARGET, read_delay=READ, share=SHARE) | options
    return shortrun.judge(wave, log, NINT, RESET, FREF, VDD, **settings)


# ---------------------------------------------------------------- counts

def test_counts_match_the_modulator():
    wave, log, _, _ = record()
    figures = judge(wave, log)
    assert figures["periods"] == 10
    assert figures["count_errors"] == 0
    assert list(figures["_expected"]) == [RESET] + [NINT + y for y in PATTERN[:9]]


@pytest.mark.parametrize("late", [1, 9])
def test_one_long_period_is_one_error(late):
    wave, log, _, _ = record(late=late)
    assert judge(wave, log)["count_errors"] == 1


def test_latency_off_by_one_shows_errors():
    wave, log, _, _ = record()
    assert judge(wave, log, latency=0)["count_errors"] >= 5


def test_inverted_tank_counts_the_same_whole_cycles():
    wave, log, _, _ = record()
    swapped = dict(wave, **{"v(xcore.p)": wave["v(xcore.n)"], "v(xcore.n)": wave["v(xcore.p)"]})
    assert judge(swapped, log)["count_errors"] == 0


# ---------------------------------------------------------------- corrections after the steps

def test_corrections_known_answer():
    # four periods ask -I_up·100 ps each, the last six +I_up·100 ps each (the reference net 100 ps early)
    wave, log, _, _ = record()
    figures = judge(wave, log)
    assert figures["correction_1_asked_fc"] == pytest.approx(-4 * I_UP * 100e-12 * 1e15)
    assert figures["correction_2_asked_fc"] == pytest.approx(+6 * I_UP * 100e-12 * 1e15)
    assert figures["correction_1_fc"] == pytest.approx(figures["correction_1_asked_fc"], rel=0.01)
    assert figures["correction_2_fc"] == pytest.approx(figures["correction_2_asked_fc"], rel=0.01)
    assert figures["corrections_right"] == 1


def test_inverted_pump_is_wrong():
    wave, log, _, _ = record(gain=-1.0)
    assert judge(wave, log)["corrections_right"] == 0


def test_dead_pump_is_wrong():
    wave, log, _, _ = record(gain=0.0)
    assert judge(wave, log)["corrections_right"] == 0


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_capacitance_off_by_two_moves_the_correction(factor):
    # the charge is read through the capacitances: a factor of 2 either way leaves the pattern in and moves
    # the net charge far from what the step asks
    wave, log, _, _ = record()
    honest = judge(wave, log)
    figures = judge(wave, log, capacitance={k: v * factor for k, v in CAPACITANCE.items()})
    assert abs(figures["correction_1_fc"] - honest["correction_1_fc"]) > 0.3 * abs(honest["correction_1_fc"])


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_pump_current_off_by_two_moves_the_correction(factor):
    wave, log, _, _ = record()
    honest = judge(wave, log)
    figures = judge(wave, log, i_up=I_UP * factor)
    assert abs(figures["correction_1_fc"] - honest["correction_1_fc"]) > 0.3 * abs(honest["correction_1_fc"])


def test_no_steps_asked_nothing_and_pattern_is_removed():
    # without steps the pattern alone moves the charge from period to period; removed, nothing is left
    wave, log, _, _ = record(steps=((1, 0.0), (5, 0.0)))
    figures = judge(wave, log, steps=((1, 0.0), (5, 0.0)))
    assert abs(figures["correction_1_fc"]) < 0.05
    assert abs(figures["correction_2_fc"]) < 0.05


@pytest.mark.parametrize("steps", [((0, 100e-12),), ((5, 100e-12), (1, -200e-12)), ((1, 100e-12), (11, -200e-12))])
def test_steps_without_periods_fail(steps):
    wave, log, _, _ = record()
    with pytest.raises(MeasureError):
        judge(wave, log, steps=steps)


# ---------------------------------------------------------------- start

@pytest.mark.parametrize("offset", [7e-12, -7e-12])
def test_lag_gap_known_answer(offset):
    wave, log, _, _ = record(lag=LAG + offset)
    assert judge(wave, log)["start_lag_gap_ps"] == pytest.approx(offset * 1e12, abs=0.5)


@pytest.mark.parametrize("offset", [1.5e-3, -3e-3])
def test_vctrl_gap_known_answer(offset):
    wave, log, _, _ = record(vstart=VSTART + offset)
    assert judge(wave, log)["start_vctrl_gap_mv"] == pytest.approx(offset * 1e3, abs=0.05)


def test_power_known_answer():
    wave, log, _, _ = record()
    assert judge(wave, log)["power_mw"] == pytest.approx(18.0)


# ---------------------------------------------------------------- inputs that must fail

def test_missing_column_fails():
    wave, log, _, _ = record()
    del wave["v(ref)"]
    with pytest.raises(MeasureError):
        judge(wave, log)


def test_missing_node_capacitance_fails():
    wave, log, _, _ = record()
    with pytest.raises(MeasureError):
        judge(wave, log, capacitance={"zero": 120e-12, "vcp": 3e-12})


@pytest.mark.parametrize("value", [-1e-12, 0.0, float("nan")])
def test_bad_capacitance_fails(value):
    wave, log, _, _ = record()
    with pytest.raises(MeasureError):
        judge(wave, log, capacitance=CAPACITANCE | {"vctrl": value})


@pytest.mark.parametrize("current", [0.0, -133e-6, float("nan")])
def test_bad_pump_current_fails(current):
    wave, log, _, _ = record()
    with pytest.raises(MeasureError):
        judge(wave, log, i_up=current)


@pytest.mark.parametrize("current", [-16e-6, float("nan")])
def test_bad_bleed_current_fails(current):
    wave, log, _, _ = record()
    with pytest.raises(MeasureError):
        judge(wave, log, i_bleed=current)


def test_dead_tank_fails():
    wave, log, _, _ = record()
    wave["v(xcore.p)"] = np.full_like(wave["time"], 0.9)
    wave["v(xcore.n)"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(MeasureError):
        judge(wave, log)


def test_log_starting_late_fails():
    wave, log, _, _ = record()
    cut = ModulatorLog(time=log.time[1:], y=log.y[1:], p_m1=log.p_m1[1:], s=log.s[1:])
    with pytest.raises(MeasureError):
        judge(wave, cut)


def test_codes_disagreeing_with_y_fail():
    wave, log, _, _ = record()
    log.s[3] = (log.s[3] + 1) % 4
    with pytest.raises(MeasureError):
        judge(wave, log)


def test_catch_edge_is_skipped_when_told():
    wave, log, _, _ = record(catch=True)
    figures = judge(wave, log, uncompared=1)
    assert figures["corrections_right"] == 1
    assert figures["start_lag_gap_ps"] == pytest.approx(0.0, abs=0.5)
    with pytest.raises(MeasureError):
        judge(wave, log)


def test_reference_far_from_fb_fails():
    wave, log, _, _ = record(lag=6e-9)
    with pytest.raises(MeasureError):
        judge(wave, log)


def with_ripple(wave, amplitude=0.015):
    """The tank's ripple on vctrl, at twice its frequency, as the varactors put it there."""
    ripple = amplitude * np.sin(4 * np.pi * FVCO * wave["time"] + 0.3)
    return dict(wave, **{"v(vctrl)": wave["v(vctrl)"] + ripple})


def test_ripple_on_vctrl_leaves_the_gap_and_the_corrections():
    wave, log, _, _ = record(vstart=VSTART + 1.5e-3)
    clean = judge(wave, log)
    rippled = judge(with_ripple(wave), log)
    assert rippled["start_vctrl_gap_mv"] == pytest.approx(clean["start_vctrl_gap_mv"], abs=0.1)
    for name in ("correction_1_fc", "correction_2_fc"):
        assert rippled[name] == pytest.approx(clean[name], abs=0.02 * abs(clean[name]))
    assert rippled["corrections_right"] == 1
