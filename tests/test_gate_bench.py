"""Gate bench: edge placement, the gating check and the restart time on synthetic records."""
import numpy as np
import pytest

from scripts import load

run = load("gate_run", "benches/gate/run.py")
measure = load("gate_measure", "benches/gate/measure.py")

VDD = 1.8
TP = 1.52e-9                      # ph0 period
T = TP / 2
FIRST = {"ph0_period": TP, "ph0_first": 5.01e-9, "vco_hz": 4 / TP, "gate_delay": 90e-12,
         "release": 3.1e-9, "release2": 3.5e-9}


def circular(a, b):
    """Distance between two phases on a circle of one period."""
    d = (a - b) % 1
    return min(d, 1 - d)


def test_plan_places_each_edge_at_its_phase():
    gate, enable, hold, hold2, marks, stop = run.plan(FIRST)
    assert len(gate) == 2 * run.RUNNING_PAIRS + 2
    on = [source for source, level, _ in gate if level]
    off = [source for source, level, _ in gate if not level]
    for source, phase in zip(on, run.ON_PHASES):
        pin = source + FIRST["gate_delay"]
        assert circular((pin - FIRST["ph0_first"]) / TP, phase) < 1e-6
    for source, phase in zip(off, run.OFF_PHASES + (run.STANDBY_PHASE,)):
        pin = source + FIRST["gate_delay"]
        assert circular((pin - FIRST["ph0_first"]) / TP, phase) < 1e-6
    # the park's source edge comes PARK_WAIT fabric periods after the standby's gate off
    assert enable[0][0] - off[-1] == pytest.approx(run.PARK_WAIT * T, rel=1e-9)
    assert [level for _, level in enable] == [0, 1]
    pins = np.array([source for source, _, _ in gate]) + FIRST["gate_delay"]
    assert pins[0] >= FIRST["release"] + FIRST["gate_delay"] + run.GATE_ON
    assert hold == [(3.1e-9, 0), (enable[0][0], 1)] and hold2 == [(3.5e-9, 0), (enable[0][0], 1)]
    assert np.all(np.diff(pins) >= run.GAP) and np.all(np.diff(pins) < run.GAP + TP)
    assert stop > enable[-1][0]


def pulse_train(first, count):
    return [measure.Pulse("high", first + k * T, first + k * T + 0.5 * T) for k in range(count)] + \
           [measure.Pulse("low", first + k * T + 0.5 * T, first + (k + 1) * T) for k in range(count - 1)]


EDGES = [(10e-9, 1, "on", 0.1), (20e-9, 0, "off", 0.4), (30e-9, 1, "on again", 0.7), (40e-9, 0, "standby", 0.2)]
OTHERS = [(46e-9, "standby entry, oscillator parked"), (50e-9, "wake, oscillator start")]


def working_gate():
    """Pulses from 2.5 ns after each on edge until 2.76 ns after the following off edge."""
    return pulse_train(12.5e-9, 14) + pulse_train(32.5e-9, 14)


def test_working_gate_gives_delays_and_margin():
    delays, margins, faults = run.check_gating(working_gate(), EDGES, OTHERS, 55e-9)
    assert faults == []
    assert delays == [pytest.approx(2.5e-9), pytest.approx(2.5e-9 + 13.5 * T - 10e-9),
                      pytest.approx(2.5e-9), pytest.approx(2.5e-9 + 13.5 * T - 10e-9)]
    assert margins == [pytest.approx(46e-9 - (32.5e-9 + 13.5 * T))]


def test_gate_that_never_closes_is_a_fault():
    found = pulse_train(12.5e-9, 55)
    _, _, faults = run.check_gating(found, EDGES, OTHERS, 55e-9)
    assert any("off" in fault for fault in faults)


def test_gate_that_never_opens_is_a_fault():
    found = pulse_train(12.5e-9, 10)
    _, _, faults = run.check_gating(found, EDGES, OTHERS, 55e-9)
    assert any("on again" in fault for fault in faults)


def test_pulse_after_the_park_is_a_fault():
    found = working_gate() + [measure.Pulse("high", 51e-9, 51.4e-9)]
    _, _, faults = run.check_gating(found, EDGES, OTHERS, 55e-9)
    assert any("standby" in fault for fault in faults)


def test_pulse_before_the_first_gate_on_is_a_fault():
    found = [measure.Pulse("high", 2e-9, 2.4e-9)] + working_gate()
    _, _, faults = run.check_gating(found, EDGES, OTHERS, 55e-9)
    assert any("before the first gate on" in fault for fault in faults)


def tank(time, starts):
    """A 2.6 GHz tank whose swing steps to 1 V at each start and to 0 at each stop."""
    on = np.zeros_like(time)
    for begin, end in starts:
        on[(time >= begin) & (time < end)] = 1.0
    phase = 2 * np.pi * 2.6e9 * time
    return 1.0 + 0.5 * on * np.sin(phase), 1.0 - 0.5 * on * np.sin(phase)


def test_restart_times_known_answer():
    time = np.arange(0, 60e-9, 5e-12)
    p, n = tank(time, [(0.5e-9, 46e-9), (52e-9, 60e-9)])
    others = [(3e-9, "wake, dividers released")] + OTHERS
    started, resting = run.restart({"time": time, "p": p, "n": n}, others)
    assert started == pytest.approx(0.5e-9, abs=0.1e-9)
    assert resting == 0.0
    p, n = tank(time, [(0.5e-9, 60e-9)])
    assert run.restart({"time": time, "p": p, "n": n}, others)[1] == pytest.approx(1.0, abs=0.01)


def test_no_start_before_the_release_fails():
    time = np.arange(0, 60e-9, 5e-12)
    p, n = tank(time, [(4e-9, 46e-9)])
    others = [(3e-9, "wake, dividers released")] + OTHERS
    with pytest.raises(run.BenchError):
        run.restart({"time": time, "p": p, "n": n}, others)


def test_a_port_the_bench_does_not_drive_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt blk vdd vss a b hold2\n.ends blk\n")
    deck = load("gate_deck", "benches/gate/deck.py")
    lib = deck.Library(netlist)
    assert deck.place(lib, "x1", "blk", {"vss": "0", "hold2": "hold"}, {"vdd", "a", "b"}) == "x1 vdd 0 a b hold blk"
    with pytest.raises(deck.NetlistError):
        deck.place(lib, "x1", "blk", {"vss": "0"}, {"vdd", "a", "b"})
