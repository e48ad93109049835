"""Pump bench helpers (benches/pump/run.py): lock point, pump code, lag, tank frequency, netlist parts, logs."""
import sys
from pathlib import Path

import numpy as np
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "pump"))

# several benches have a run.py, so this one is loaded under a name of its own
run = load("pump_run", "benches/pump/run.py")

NETLIST = """* cells
.subckt lpf vss vcp vctrl
xr1 vcp zero vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.41
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xr3 vcp vctrl vss sky130_fd_pr__res_xhigh_po w=1.41 l=10.12
cw_zero zero vss 40f
.ends lpf
.subckt bias vdd vss pd ib_vco ib_cp
+ ib_lor tref
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
.ends bias
"""


# lock point and gain

def test_lock_point_on_a_known_quadratic():
    levels = [0.7, 0.85, 1.0]
    curve = lambda v: 2.6e9 + 75e6 * (v - 0.85) - 20e6 * (v - 0.85) ** 2
    vlock, kvco = run.lock_point(levels, [curve(v) for v in levels], curve(0.9))
    assert vlock == pytest.approx(0.9, abs=1e-6)
    assert kvco == pytest.approx(75e6 - 2 * 20e6 * 0.05, rel=1e-6)


def test_lock_point_outside_the_levels_is_refused():
    levels = [0.7, 0.85, 1.0]
    frequency = [2.59e9, 2.6e9, 2.61e9]
    assert run.lock_point(levels, frequency, 2.62e9) is None
    assert run.lock_point(levels, frequency, 2.58e9) is None


def test_lock_point_needs_a_rising_curve():
    with pytest.raises(run.BenchError):
        run.lock_point([0.7, 0.85, 1.0], [2.61e9, 2.6e9, 2.59e9], 2.6e9)
    with pytest.raises(run.BenchError):
        run.lock_point([0.7, 0.85, 1.0], [2.59e9, float("nan"), 2.61e9], 2.6e9)


def test_pump_code_follows_the_gain():
    # 133 uA at 75 MHz/V is code 13; half the gain asks for twice the current, past the top code
    assert run.pump_code(75e6) == 13
    assert run.pump_code(100e6) == 5
    assert run.pump_code(37.5e6) == 31
    assert run.pump_code(400e6) == 0


def test_balance_lag():
    assert run.balance_lag({"up": 133e-6, "bleed": 0.12 * 133e-6}) == pytest.approx(1.2e-9)
    assert run.balance_lag({"up": 100e-6, "bleed": 15e-6}) == pytest.approx(1.5e-9)
    with pytest.raises(run.BenchError):
        run.balance_lag({"up": -1e-6, "bleed": 15e-6})


# tank frequency

def tank(frequencies, step=2e-12):
    """p and n of a tank that holds each frequency for one level, phase continuous."""
    stop = run.START_TIME + len(frequencies) * run.LEVEL_TIME
    time = np.arange(0, stop, step)
    level = np.clip(((time - run.START_TIME) // run.LEVEL_TIME).astype(int), 0, len(frequencies) - 1)
    phase = 2 * np.pi * np.cumsum(np.array(frequencies)[level]) * step
    return time, 1.0 + 0.3 * np.sin(phase), 1.0 - 0.3 * np.sin(phase)


def test_level_frequencies_known_answer():
    time, p, n = tank([2.60e9, 2.62e9, 2.64e9])
    found = run.level_frequencies(time, p, n, [0.7, 0.85, 1.0])
    assert found == pytest.approx([2.60e9, 2.62e9, 2.64e9], rel=2e-4)


def test_level_frequencies_swapped_tank_reads_the_same_rate():
    time, p, n = tank([2.60e9, 2.62e9, 2.64e9])
    found = run.level_frequencies(time, n, p, [0.7, 0.85, 1.0])
    assert found == pytest.approx([2.60e9, 2.62e9, 2.64e9], rel=2e-4)


def test_dead_tank_fails():
    time = np.arange(0, 25e-9, 2e-12)
    with pytest.raises(run.BenchError, match="swings"):
        run.level_frequencies(time, np.full_like(time, 1.0), np.full_like(time, 1.0), [0.7, 0.85, 1.0])


# netlist parts

def test_ports_with_continuation_and_placement():
    assert run.subcircuit_ports(NETLIST, "bias") == ["vdd", "vss", "pd", "ib_vco", "ib_cp", "ib_lor", "tref"]
    assert run.place(NETLIST, "xlpf", "lpf", vss="0") == "xlpf 0 vcp vctrl lpf"
    with pytest.raises(run.BenchError, match="no port"):
        run.place(NETLIST, "xlpf", "lpf", out="x")
    with pytest.raises(run.BenchError, match="no subcircuit"):
        run.subcircuit_ports(NETLIST, "nokit")


def test_bias_sinks_every_unused_output():
    lines = run.bias_lines(NETLIST, {"ib_cp"})
    assert lines[0] == "xbias vdd 0 pd ib_vco ib_cp ib_lor tref bias"
    assert sorted(lines[1:]) == ["vsink_ib_lor ib_lor 0 0", "vsink_ib_vco ib_vco 0 0", "vsink_tref tref 0 0"]


def test_filter_internal_nodes():
    assert run.internal_nodes(NETLIST, "lpf") == ["zero"]


# ngspice logs

RECOVERED = """Error: -794.949 out of range for cosh
    in line b.xvco.xvar5n.bcg
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_recovered_overflow_is_dropped():
    text = run.without_recovered("start\n" + RECOVERED + "end")
    assert "cosh" not in text and "xvar5n" not in text
    assert run.ERROR_LINE.search(text) is None


def test_recovered_resistor_overflow_is_dropped():
    text = ("Error: -3.52685e+155, 2 out of range for ^\n    in line b.xd1.xrdn.brbody\n\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert run.ERROR_LINE.search(run.without_recovered(text)) is None


def test_resistor_overflow_with_failed_stepping_is_kept():
    text = ("Error: 4.69754e+230, 2 out of range for ^\n    in line b.xlpf.xr3.brbody\n\n"
            "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\n")
    assert run.ERROR_LINE.search(run.without_recovered(text))


def test_unrecovered_overflow_is_kept():
    failed = RECOVERED.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    assert run.ERROR_LINE.search(run.without_recovered(failed))
    lonely = "Error: -794.949 out of range for cosh\n    in line b.xvco.xvar5n.bcg\nTimestep too small\n"
    assert run.ERROR_LINE.search(run.without_recovered(lonely))


def test_values_missing_or_garbled_fail():
    assert run.values("a = 1.5\nb = -2e-6\n", ("a", "b")) == {"a": 1.5, "b": -2e-6}
    with pytest.raises(run.BenchError, match="no value"):
        run.values("a = 1.5\n", ("a", "b"))
    with pytest.raises(run.BenchError, match="not a number"):
        run.values("a = 1.5x\n", ("a",))
    with pytest.raises(run.BenchError, match="finite"):
        run.values("a = nan\n", ("a",))
