"""Gate bench measurement on synthetic fabric clocks with known pulses."""
import numpy as np
import pytest

from scripts import ROOT, load

measure = load("gate_measure", "benches/gate/measure.py")

CASES = ROOT / "tests" / "cases" / "gate"
VDD = 1.8
T = 750e-12
EDGE = 40e-12
STEP = 5e-12


def clock(edges, stop, start_high=False):
    """A logic wave with linear edges of EDGE centred on the given toggle times."""
    time = np.arange(0.0, stop, STEP)
    level = np.full_like(time, 1.0 if start_high else 0.0)
    state = start_high
    for when in edges:
        ramp = np.clip((time - when) / EDGE + 0.5, 0.0, 1.0)
        level = np.where(time >= when - EDGE / 2, ramp if not state else 1.0 - ramp, level)
        state = not state
    return time, VDD * level


def running(first, count, duty=0.5):
    """Toggle times of `count` whole periods from `first`."""
    edges = []
    for k in range(count):
        edges += [first + k * T, first + k * T + duty * T]
    return edges


# pulses and widths

def test_steady_clock_known_period_and_duty():
    time, wave = clock(running(1e-9, 20), 17e-9)
    found = measure.pulses(time, wave, VDD)
    highs = [p for p in found if p.level == "high"]
    lows = [p for p in found if p.level == "low"]
    assert len(highs) == 20 and len(lows) == 19
    assert all(p.width == pytest.approx(0.5 * T, abs=2e-12) for p in highs)
    period = measure.fabric_period(measure.crossings(time, wave, VDD / 2))
    assert period == pytest.approx(T, rel=1e-3)


def test_short_high_pulse_found_with_its_width():
    # 20% high pulse after a gate closes mid-period: measuring it from the wrong edges gives 80%, and a
    # factor of two either way gives 10% or 40%
    edges = running(1e-9, 10) + [1e-9 + 10 * T, 1e-9 + 10.2 * T]
    time, wave = clock(edges, 14e-9)
    value, pulse, case, period, count = measure.judge(time, wave, VDD, [(5e-9, "gate off")], 0.0)
    assert value == pytest.approx(20.0, abs=0.5)
    assert pulse.level == "high"
    assert pulse.start == pytest.approx(1e-9 + 10 * T, abs=2e-12)
    assert case == "gate off"


def test_short_low_pulse_found_with_its_width():
    # the gate opens 30% of a period after the last fall: a low pulse of 30%
    edges = running(1e-9, 5) + [1e-9 + 4.8 * T, 1e-9 + 5.3 * T] + running(1e-9 + 5.8 * T, 6)[1:]
    edges = sorted(edges)
    time, wave = clock(edges, 12e-9)
    found = [p for p in measure.pulses(time, wave, VDD) if p.level == "low"]
    shortest = min(found, key=lambda p: p.width)
    assert shortest.width / T == pytest.approx(0.30, abs=0.01)


def test_runt_counts_as_zero():
    time, wave = clock(running(1e-9, 8), 8e-9)
    bump = (time > 7e-9) & (time < 7.2e-9)
    wave = np.where(bump, 0.6 * VDD * np.sin(np.pi * (time - 7e-9) / 0.2e-9), wave)
    value, pulse, *_ = measure.judge(time, wave, VDD, [], 0.0, period=T)
    assert pulse.runt and value == 0.0


def test_pulses_before_start_are_left_out():
    edges = [1e-9, 1e-9 + 0.1 * T] + running(3e-9, 10)
    time, wave = clock(edges, 12e-9)
    value, *_ = measure.judge(time, wave, VDD, [], 2e-9, period=T)
    assert value == pytest.approx(50.0, abs=0.5)


def test_edge_recrossing_middle_opens_at_its_latest_crossing():
    # the rising edge dips back under 50% before it reaches the high band
    time, wave = clock(running(1e-9, 6), 6e-9)
    start = 1e-9 + 3 * T
    dip = (time > start + 2e-12) & (time < start + 9e-12)
    wave = np.where(dip, 0.45 * VDD, wave)
    found = [p for p in measure.pulses(time, wave, VDD) if p.level == "high"]
    third = min(found, key=lambda p: abs(p.start - start))
    assert start + 5e-12 < third.start < start + 10e-12
    assert not any(p.runt for p in found)


def test_dip_out_of_the_high_band_is_a_runt():
    time, wave = clock(running(1e-9, 6), 6e-9)
    start = 1e-9 + 3 * T
    dip = (time > start + 100e-12) & (time < start + 130e-12)
    wave = np.where(dip, 0.45 * VDD, wave)
    value, pulse, *_ = measure.judge(time, wave, VDD, [], 0.0, period=T)
    assert pulse.runt and pulse.level == "low" and value == 0.0


# worst pick, in both orders

def test_shortest_in_both_orders():
    assert measure.shortest([(30.0, "a"), (45.0, "b")]) == (30.0, "a")
    assert measure.shortest([(45.0, "b"), (30.0, "a")]) == (30.0, "a")


def test_case_is_latest_event_before_in_both_orders():
    events = [(1e-9, "first"), (5e-9, "second")]
    assert measure.case_of(6e-9, events)[1] == "second"
    assert measure.case_of(6e-9, events[::-1])[1] == "second"
    assert measure.case_of(3e-9, events[::-1])[1] == "first"
    assert measure.case_of(0.5e-9, events)[1] == "start-up"


# phases and coverage

def test_phase_known_answer():
    rises = np.arange(10) * 2 * T
    assert measure.phases([2 * T + 0.25 * 2 * T], rises)[0] == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.phases([30 * T], rises)


def test_largest_gap():
    assert measure.largest_gap([0.1, 0.4, 0.6]) == pytest.approx(0.5)
    assert measure.largest_gap([0.6, 0.1, 0.4]) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.largest_gap([])


# missing and garbled input

@pytest.mark.parametrize("name", ["garbled.txt", "missing_column.txt", "time_backwards.txt", "absent.txt"])
def test_bad_table_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, ("v(out)", "v(ph0)"))


def test_no_pulse_fails():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.judge(time, np.zeros_like(time), VDD, [], 0.0, period=T)


def test_unequal_columns_fail():
    with pytest.raises(measure.MeasureError):
        measure.pulses(np.arange(5), np.arange(4), VDD)


def test_too_few_edges_for_a_period_fail():
    with pytest.raises(measure.MeasureError):
        measure.fabric_period([1e-9, 2e-9, 3e-9])
