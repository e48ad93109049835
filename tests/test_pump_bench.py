"""Pump bench helpers (benches/pump/run.py): band and pump code, force levels, lock point, lag, tank frequency,
netlist parts, logs."""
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


def test_balance_lag():
    assert run.balance_lag({"up": 133e-6, "bleed": 0.12 * 133e-6}) == pytest.approx(1.2e-9)
    assert run.balance_lag({"up": 100e-6, "bleed": 15e-6}) == pytest.approx(1.5e-9)
    with pytest.raises(run.BenchError):
        run.balance_lag({"up": -1e-6, "bleed": 15e-6})


# tank frequency

def tank(frequency, stop=run.RUN_TIME, step=2e-12, start=0.0):
    """p and n of a tank at one frequency, starting `start` into its cycle."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time + start
    return time, 1.0 + 0.3 * np.sin(phase), 1.0 - 0.3 * np.sin(phase)


def test_level_frequency_known_answer():
    for frequency in (2.55e9, 2.64e9, 2.72e9):
        time, p, n = tank(frequency, start=1.0)
        assert run.level_frequency(time, p, n) == pytest.approx(frequency, rel=2e-4)


def test_level_frequency_reads_only_the_window():
    # half the rate before the window, the right rate inside it
    time, p, n = tank(2.6e9)
    early = time < run.RUN_TIME - run.LEVEL_WINDOW - 0.5e-9
    slow = tank(1.3e9)
    p[early], n[early] = slow[1][early], slow[2][early]
    assert run.level_frequency(time, p, n) == pytest.approx(2.6e9, rel=2e-3)


def test_swapped_tank_reads_the_same_rate():
    time, p, n = tank(2.62e9)
    assert run.level_frequency(time, n, p) == pytest.approx(2.62e9, rel=2e-4)


def test_dead_or_short_tank_fails():
    time = np.arange(0, run.RUN_TIME, 2e-12)
    with pytest.raises(run.BenchError, match="swings"):
        run.level_frequency(time, np.full_like(time, 1.0), np.full_like(time, 1.0))
    time, p, n = tank(2.6e9, stop=run.RUN_TIME - run.LEVEL_WINDOW + 0.5e-9)
    with pytest.raises(run.BenchError, match="tank edges"):
        run.level_frequency(time, p, n)


# force levels

def force_text(levels, ohm=1e3, skip=None, garble=None):
    lines = []
    for name, level in zip(run.FORCES, levels):
        for side, offset in (("below", -0.02), ("above", 0.02)):
            held = level + offset + 0.003
            key = f"{name}_{side}"
            if key == skip:
                continue
            lines.append(f"{key}_v = {held:.5f}")
            current = "1.2x" if key == garble else f"{(held - level) / ohm:.6e}"
            lines.append(f"{key}_a = {current}")
    return "\n".join(lines) + "\n"


def test_force_levels_known_answer():
    levels = (0.6501, 0.8508, 1.0503)
    assert run.force_levels(force_text(levels)) == pytest.approx(levels, abs=1e-6)
    assert run.force_levels(force_text(levels, ohm=3e3)) == pytest.approx(levels, abs=1e-6)


def test_force_levels_out_of_order_fail():
    with pytest.raises(run.BenchError, match="order"):
        run.force_levels(force_text((0.8508, 0.6501, 1.0503)))
    with pytest.raises(run.BenchError, match="order"):
        run.force_levels(force_text((0.2, 0.8508, 1.0503)))


def test_force_levels_missing_or_garbled_fail():
    with pytest.raises(run.BenchError, match="no value"):
        run.force_levels(force_text((0.65, 0.85, 1.05), skip="force_above"))
    with pytest.raises(run.BenchError, match="not a number"):
        run.force_levels(force_text((0.65, 0.85, 1.05), garble="force_high_below"))


# band and pump code

LEVELS = (0.65, 0.85, 1.05)
TARGET_HZ = 2.635e9


def tuning(band, vctrl, gain=120e6):
    """A bank whose f(vmid) falls 13 MHz a band code from 2.77 GHz at band 0, linear in vctrl."""
    return 2.77e9 - 13e6 * band + gain * (vctrl - LEVELS[1])


class Logic:
    """A stand-in for benches/logic/rules.py with simple rules whose choices the tests can work out by hand:
    the search takes the band whose vmid count lies nearest the target, counting every band from 0 up, and the
    code is the gain count difference (high − low) less 100."""

    SEARCH_WINDOW = 256
    GAIN_WINDOW = 2048

    def __init__(self, reach=True):
        self.reach = reach
        self.gain_counts = None

    @staticmethod
    def expected_count(frequency, window):
        return frequency / 8 * window / 100e6

    def search(self, count_at_band, target):
        return min(range(32), key=lambda band: (abs(count_at_band(band) - target), band))

    def reaches(self, counts, target):
        return self.reach

    def gain_code(self, counts, target):
        self.gain_counts = counts
        return counts[2] - counts[0] - 100


class Runs:
    """Synthetic oscillator runs that log what the bench asks for."""

    def __init__(self, gain=120e6):
        self.gain = gain
        self.search_calls = []
        self.gain_calls = []

    def search(self, band, level):
        self.search_calls.append((band, level))
        return tuning(band, level, self.gain)

    def gains(self, band, levels):
        self.gain_calls.append((band, tuple(levels)))
        return np.array([tuning(band, level, self.gain) for level in levels])


def test_choose_counts_each_band_once_and_reuses_the_vmid_run():
    runs, logic = Runs(), Logic()
    target = logic.expected_count(TARGET_HZ, logic.SEARCH_WINDOW)
    chosen = run.choose(runs.search, runs.gains, LEVELS, target, logic)
    # 2.77 GHz - 13 MHz x 10 = 2.640 GHz is the band nearest 2.635 GHz
    assert chosen["band"] == 10
    assert sorted(band for band, _ in runs.search_calls) == list(range(32))
    assert all(level == LEVELS[1] for _, level in runs.search_calls)
    assert runs.gain_calls == [(10, (LEVELS[0], LEVELS[2]))]
    assert chosen["frequency"] == pytest.approx([2.616e9, 2.640e9, 2.664e9], rel=1e-9)


def test_choose_counts_in_whole_gain_windows():
    runs, logic = Runs(), Logic()
    target = logic.expected_count(TARGET_HZ, logic.SEARCH_WINDOW)
    chosen = run.choose(runs.search, runs.gains, LEVELS, target, logic)
    # 2048 reference periods of f/8: 2.616 GHz gives 6696 whole cycles, 2.640 GHz 6758.4, 2.664 GHz 6819.84
    assert chosen["counts"] == (6696, 6758, 6819)
    assert logic.gain_counts == (6696, 6758, 6819)
    assert chosen["icode"] == 6819 - 6696 - 100


def test_choose_code_follows_the_measured_gain():
    # twice the gain doubles the count difference that the stand-in turns into a code
    low, high = (run.choose(r.search, r.gains, LEVELS, 843.75, Logic())["icode"] for r in (Runs(60e6), Runs(120e6)))
    assert (high + 100) == pytest.approx(2 * (low + 100), abs=1)


def test_choose_refuses_a_band_that_does_not_reach():
    runs = Runs()
    with pytest.raises(run.BenchError, match="cal_fail"):
        run.choose(runs.search, runs.gains, LEVELS, 843.75, Logic(reach=False))


def test_choose_with_the_logic_rules():
    # the real rules on the synthetic bank: the nearest band, and a code within one of the real-valued code
    # for the bank's gain (K flat over the window, so the lock point does not matter)
    rules = run.rules
    runs = Runs(gain=100e6)
    target = rules.target_count(26.35)
    chosen = run.choose(runs.search, runs.gains, LEVELS, target)
    assert chosen["band"] == 10
    assert abs(chosen["icode"] - rules.ideal_code(100e6)) <= 1
    assert len(runs.gain_calls) == 1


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


# pump currents

def ends(up_lo=67e-6, dn_lo=66.9e-6, up_hi=67e-6, dn_hi=67.1e-6, bleed=8e-6):
    return {"lo": {"up": up_lo, "dn": dn_lo, "bleed": bleed}, "hi": {"up": up_hi, "dn": dn_hi, "bleed": bleed}}


def test_working_pump_currents_pass():
    run.check_currents(ends())
    run.check_currents(ends(up_lo=90e-6, dn_lo=50e-6))


def test_spurious_pump_currents_fail_at_either_end():
    # 6.8 mA into out from the ladder's spurious operating point, at one end or the other, up or down
    for bad in ({"up_lo": 6.8e-3}, {"up_hi": 6.8e-3}, {"dn_lo": 6.8e-3}, {"dn_hi": 6.8e-3}):
        with pytest.raises(run.BenchError, match="no working pump"):
            run.check_currents(ends(**bad))
    with pytest.raises(run.BenchError):
        run.check_currents(ends(up_hi=-67e-6))
    with pytest.raises(run.BenchError):
        run.check_currents(ends(bleed=0.0))
