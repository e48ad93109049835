"""Loop bench's own arithmetic and plumbing: lock voltage, fit points, the value parser, the error scan with a
stand-in simulator, the `locked` formula, and the netlist helpers."""
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from scripts import load

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))

import parts  # noqa: E402

# several benches have a run.py, so this one is loaded under a name of its own
run = load("loop_run", "benches/loop/run.py")

TARGET = 2.635e9


def curve(vctrl, f0=2.62e9, gain=80e6, curvature=-5e6, centre=0.85):
    x = np.asarray(vctrl) - centre
    return f0 + gain * x + curvature * x**2


# ---------------------------------------------------------------- lock voltage and fit points

def test_lock_voltage_known_answer():
    points = [0.65, 0.75, 0.85, 0.95, 1.05]
    vlock, (curvature, gain, offset), centre = run.lock_voltage(points, curve(points), TARGET)
    assert centre == pytest.approx(0.85)
    assert curve(vlock) == pytest.approx(TARGET, rel=1e-9)
    assert gain == pytest.approx(80e6, rel=1e-6)
    assert curvature == pytest.approx(-5e6, rel=1e-6)
    assert offset == pytest.approx(2.62e9, rel=1e-12)


def test_lock_voltage_falls_with_a_faster_oscillator():
    points = [0.65, 0.85, 1.05]
    slow, _, _ = run.lock_voltage(points, curve(points, f0=2.625e9), TARGET)
    fast, _, _ = run.lock_voltage(points, curve(points, f0=2.64e9), TARGET)
    assert slow > 0.85 > fast


def test_points_in_either_order_give_the_same_answer():
    points = [0.65, 0.85, 1.05]
    forward, _, _ = run.lock_voltage(points, curve(points), TARGET)
    backward, _, _ = run.lock_voltage(points[::-1], curve(points[::-1]), TARGET)
    assert forward == pytest.approx(backward, abs=1e-12)


@pytest.mark.parametrize("f0", [2.40e9, 2.85e9])
def test_target_out_of_reach_fails(f0):
    points = [0.65, 0.85, 1.05]
    with pytest.raises(run.BenchError):
        run.lock_voltage(points, curve(points, f0=f0), TARGET)


def test_root_outside_the_fitted_span_is_refused():
    # the quadratic reaches the target at 1.2 V, inside the control range but outside the points
    points = [0.75, 0.85, 0.95]
    f0 = TARGET - 80e6 * 0.35 + 5e6 * 0.35**2
    assert curve(1.2, f0=f0) == pytest.approx(TARGET)
    with pytest.raises(run.BenchError):
        run.lock_voltage(points, curve(points, f0=f0), TARGET)


@pytest.mark.parametrize("bad", [[2.6e9, float("nan"), 2.62e9], [2.6e9, 0.0, 2.62e9], [2.6e9, 2.61e9]])
def test_garbled_frequencies_fail(bad):
    with pytest.raises(run.BenchError):
        run.lock_voltage([0.75, 0.85, 0.95][: len(bad)] if len(bad) == 3 else [0.75, 0.85, 0.95], bad, TARGET)


@pytest.mark.parametrize("estimate, low, high", [(0.85, 0.65, 1.05), (0.35, 0.3, 0.55), (1.35, 1.15, 1.4)])
def test_fit_points_span_the_swing_inside_the_control_range(estimate, low, high):
    points = run.fit_points(estimate)
    assert len(points) == run.FIT_POINTS
    assert points.min() == pytest.approx(low) and points.max() == pytest.approx(high)


# ---------------------------------------------------------------- band and pump code

LEVELS = (0.65, 0.85, 1.05)


def bank(below=75e6, above=75e6):
    """f(band, vctrl): bands 20 MHz apart, 2.60 GHz at band 15 and vmid, with its own gain either side of vmid."""
    def frequency(band, vctrl):
        dv = vctrl - 0.85
        return 2.9e9 - 20e6 * band + (below if dv < 0 else above) * dv
    return frequency


@pytest.fixture
def counted(monkeypatch):
    def use(frequency):
        calls = []

        def oscillator(runs, stage, vdd, lib, band, levels):
            calls.append((stage, band, tuple(levels)))
            return np.array([frequency(band, level) for level in levels])
        monkeypatch.setattr(run, "oscillator", oscillator)
        return calls
    return use


def test_choose_known_answer(counted):
    calls = counted(bank())
    chosen = run.choose(None, 1.8, None, LEVELS, n_target=26.0)
    assert chosen["band"] == 15
    assert chosen["gain_counts"] == (6617, 6656, 6694)
    assert chosen["icode"] == 20                    # 133 uA x 75 MHz/V: 3.55 uA x (17 + 20.46)
    assert calls[-1] == ("gain", 15, LEVELS)


@pytest.mark.parametrize("below, above", [(60e6, 100e6), (100e6, 60e6)])
def test_choose_takes_the_gain_on_the_lock_points_side(counted, below, above):
    # N = 25.91 locks 9 MHz under band 15's f(vmid), so the lower secant sets the code, within a count (2.6%
    # of 75 MHz/V) and half a code step.
    import rules
    counted(bank(below, above))
    chosen = run.choose(None, 1.8, None, LEVELS, n_target=25.91)
    target = rules.target_count(25.91)
    assert chosen["band"] == 15 and rules.lock_position(chosen["gain_counts"], target) < -0.4
    assert chosen["icode"] == rules.gain_code(chosen["gain_counts"], target)
    assert rules.icp_ua(chosen["icode"]) * below / 1e6 == pytest.approx(133 * 75, rel=0.06)


def test_choose_refuses_a_band_that_does_not_reach(counted):
    counted(bank(below=5e6, above=5e6))
    with pytest.raises(run.BenchError):
        run.choose(None, 1.8, None, LEVELS, n_target=26.07)


# ---------------------------------------------------------------- values and the error scan

def test_values_known_answer():
    text = "noise\nvmid_v = 8.4965e-01\n  fb_first = 2.1e-08\n"
    assert run.values(text, ("vmid_v", "fb_first")) == {"vmid_v": 0.84965, "fb_first": 2.1e-8}


@pytest.mark.parametrize("text", ["other = 1\n", "vmid_v = nan\n", "vmid_v = 0.8x\n", "vmid_v = \n",
                                  "vmid_v = 0.8\nvmid_v = 0.9\n", "vmid_v = inf\n"])
def test_values_missing_or_garbled_fail(text):
    with pytest.raises(run.BenchError):
        run.values(text, ("vmid_v",))


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A stand-in for ngspice on PATH that prints a chosen log and exits with a chosen code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"

    def make(output, code=0):
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        deck = tmp_path / "deck.sp"
        deck.write_text("stand-in deck\n.end\n")
        return deck

    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return make


def test_clean_run_gives_its_text(stand_in):
    text, cpu = run.ngspice(stand_in("vmid_v = 0.85\n"))
    assert run.values(text, ("vmid_v",))["vmid_v"] == 0.85
    assert cpu >= 0


@pytest.mark.parametrize("line", ["Error: no such device xvco", "Timestep too small; time = 1e-9",
                                  "doAnalyses: TRAN:  simulation(s) aborted", "Unable to open file",
                                  "Error on line 4", "ERROR: singular matrix",
                                  "vctrl is not a valid node"])
def test_error_line_fails_the_run(stand_in, line):
    with pytest.raises(run.BenchError):
        run.ngspice(stand_in(f"start\n{line}\nvmid_v = 0.85\n"))


def test_nonzero_exit_fails_the_run(stand_in):
    with pytest.raises(run.BenchError):
        run.ngspice(stand_in("vmid_v = 0.85\n", code=1))


# ---------------------------------------------------------------- locked

def evidence(**changes):
    base = dict(settle_locked=1, swing=(0.80, 1.02), fit_span=(0.75, 1.15), periods=10, count_errors=0,
                corrections_right=1, vctrl_gap=0.5e-3, lag_gap=-4e-12)
    return run.Evidence(**(base | changes))


def test_locked_when_every_condition_holds():
    found = evidence()
    assert run.locked(found) == 1
    assert found.failed == []


@pytest.mark.parametrize("change, reason", [
    ({"settle_locked": 0}, "settling run locked"),
    ({"swing": (0.74, 1.02)}, "settling run inside the fitted span"),
    ({"swing": (0.80, 1.16)}, "settling run inside the fitted span"),
    ({"periods": 9}, "ten periods counted"),
    ({"count_errors": 1}, "every period counted right"),
    ({"corrections_right": 0}, "each step's correction cancels it"),
    ({"vctrl_gap": 2.5e-3}, "short run starts at the settled vctrl"),
    ({"vctrl_gap": -2.5e-3}, "short run starts at the settled vctrl"),
    ({"lag_gap": 21e-12}, "short run starts at the settled lag"),
    ({"lag_gap": -21e-12}, "short run starts at the settled lag"),
])
def test_each_failing_condition_unlocks(change, reason):
    found = evidence(**change)
    assert run.locked(found) == 0
    assert found.failed == [reason]


# ---------------------------------------------------------------- netlist helpers

NETLIST = """* two cells
.subckt bias vdd vss pd ib_vco ib_cp
+ tref
m1 a b c d nfet
.ends bias
.subckt vco vdd vss p n vctrl en ib tref w=1
.ends vco
.subckt lpf vss vcp vctrl
xr1 vcp zero vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.41
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56
+ l=70.56
cw_vcp vcp vss 30f ; wire
xr3 vcp vctrl vss sky130_fd_pr__res_xhigh_po w=1.41 l=10.12
.ends lpf
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return parts.Library(path)


def test_place_follows_port_names(library):
    assert library.ports("vco") == ["vdd", "vss", "p", "n", "vctrl", "en", "ib", "tref"]
    line = library.place("xvco", "vco", vss="0", ib="ib_vco")
    assert line == "xvco vdd 0 p n vctrl en ib_vco tref vco"


def test_place_refuses_an_unknown_port(library):
    with pytest.raises(parts.NetlistError):
        library.place("xvco", "vco", bias="ib_vco")


def test_unused_bias_outputs_are_sunk(library):
    lines = library.bias({"ib_vco", "tref"})
    assert lines[0] == "xbias vdd 0 pd ib_vco ib_cp tref bias"
    assert lines[1:] == ["vsink_ib_cp ib_cp 0 0"]
    with pytest.raises(parts.NetlistError):
        library.bias({"ib_lor"})


def test_missing_cell_fails(library):
    with pytest.raises(parts.NetlistError):
        library.ports("pfd")


def test_filter_elements_by_kind():
    ports, elements = parts.filter_elements(NETLIST)
    assert ports == ["vss", "vcp", "vctrl"]
    kinds = [(line.split()[0], nodes, kind) for line, nodes, kind in elements]
    assert kinds == [("xr1", ["vcp", "zero"], "r"), ("xc1", ["zero", "vss"], "c"),
                     ("cw_vcp", ["vcp", "vss"], "c"), ("xr3", ["vcp", "vctrl"], "r")]


def test_filter_element_of_unknown_kind_fails():
    with pytest.raises(parts.NetlistError):
        parts.filter_elements(NETLIST.replace("sky130_fd_pr__res_xhigh_po w=1.41 l=10.12", "mystery_device"))


# ---------------------------------------------------------------- release latch

def square(time, rising, high, vdd=1.8, edge=20e-12):
    wave = np.zeros_like(time)
    for start in rising:
        wave += vdd * np.clip((time - start) / edge + 0.5, 0, 1) * np.clip((start + high - time) / edge + 0.5, 0, 1)
    return wave


def latch_wave(delayed_edge, catching, flop, time):
    """The release latch's nodes: samples a at 12.0 + 0.76 k ns and b 380 ps after them, the delayed reference,
    and flip-flop `flop` ("a" or "b") rising 100 ps after the sample that caught."""
    a = 12.0e-9 + 0.76e-9 * np.arange(-10, 6)
    b = a + 0.38e-9
    refd, clock_a, clock_b, out_a, out_b = run.CATCH_NODES
    wave = {"time": time, refd: square(time, [delayed_edge], 5e-9),
            clock_a: square(time, a, 0.38e-9), clock_b: square(time, b, 0.38e-9),
            out_a: np.zeros_like(time), out_b: np.zeros_like(time)}
    if flop:
        wave[out_a if flop == "a" else out_b] = square(time, [catching + 0.1e-9], 5e-9)
    return wave


@pytest.mark.parametrize("delayed_edge, catching, flop, shift", [
    (12.50e-9, 12.76e-9, "a", 0.07e-9),     # caught by the first sample after it
    (12.40e-9, 12.76e-9, "a", 0.17e-9),
    (12.62e-9, 13.14e-9, "b", 0.33e-9),     # 140 ps before a's sample, caught by b's
    (12.70e-9, 13.14e-9, "b", 0.25e-9),     # inside a's setup time: caught one sample later
    (12.30e-9, 12.38e-9, "b", -0.11e-9),     # b first, with a behind it
])
def test_catch_shift_centres_the_delayed_reference_before_the_catching_sample(delayed_edge, catching, flop, shift):
    time = np.arange(0, 16e-9, 2e-12)
    found, margin = run.catch_shift(latch_wave(delayed_edge, catching, flop, time), 1.8, 11e-9)
    assert found == pytest.approx(shift, abs=2e-12)
    assert margin == pytest.approx(0.19e-9, abs=2e-12)


def test_catch_shift_takes_the_flip_flop_that_rose_first():
    time = np.arange(0, 16e-9, 2e-12)
    wave = latch_wave(12.70e-9, 13.14e-9, "b", time)
    wave[run.CATCH_NODES[3]] = square(time, [13.62e-9], 5e-9)      # a catches one sample after b
    found, _ = run.catch_shift(wave, 1.8, 11e-9)
    assert found == pytest.approx(0.25e-9, abs=2e-12)
    wave = latch_wave(12.70e-9, 13.52e-9, "a", time)
    wave[run.CATCH_NODES[4]] = square(time, [14.00e-9], 5e-9)      # and the other way round
    found, _ = run.catch_shift(wave, 1.8, 11e-9)
    assert found == pytest.approx(13.33e-9 - 12.70e-9, abs=2e-12)


def test_catch_without_a_rise_fails():
    time = np.arange(0, 16e-9, 2e-12)
    wave = latch_wave(12.50e-9, 12.76e-9, "a", time)
    wave[run.CATCH_NODES[0]] = np.zeros_like(time)
    with pytest.raises(run.BenchError):
        run.catch_shift(wave, 1.8, 11e-9)


def test_catch_without_a_release_flip_flop_fails():
    time = np.arange(0, 16e-9, 2e-12)
    with pytest.raises(run.BenchError):
        run.catch_shift(latch_wave(12.50e-9, 12.76e-9, None, time), 1.8, 11e-9)


# ---------------------------------------------------------------- pump transfer

def transfer_wave(charge_of_width, vdd=1.8, step=5e-12):
    """Reference and fb square waves with the bench's widths, and the pump's current as a pulse of the charge
    that charge_of_width gives, spread over the fb lag of each period."""
    widths = (run.TRANSFER_WIDTHS[0], *run.TRANSFER_WIDTHS)
    ref = run.TRANSFER_START + np.arange(len(widths)) / run.F_REF
    fb = ref + np.array(widths)
    time = np.arange(0, ref[-1] + 0.9 / run.F_REF, step)
    ref_wave = np.zeros_like(time)
    fb_wave = np.zeros_like(time)
    current = np.zeros_like(time)
    for edge, late, width in zip(ref, fb, widths):
        ref_wave[(time >= edge) & (time < edge + 5e-9)] = vdd
        fb_wave[(time >= late) & (time < late + 5e-9)] = vdd
        inside = (time >= edge) & (time < late)
        current[inside] = charge_of_width(width) / width
    return {"time": time, "v(ref)": ref_wave, "v(fb)": fb_wave, "i(vhold)": current}


def test_transfer_known_answer():
    found = run.transfer_fit(transfer_wave(lambda w: 80e-6 * w - 96e-15), 1.8)
    assert found["i_eff"] == pytest.approx(80e-6, rel=0.02)
    assert found["lag"] == pytest.approx(1.2e-9, rel=0.02)


def test_transfer_twice_the_current():
    single = run.transfer_fit(transfer_wave(lambda w: 80e-6 * w - 96e-15), 1.8)
    double = run.transfer_fit(transfer_wave(lambda w: 160e-6 * w - 192e-15), 1.8)
    assert double["i_eff"] / single["i_eff"] == pytest.approx(2, rel=0.02)
    assert double["lag"] == pytest.approx(single["lag"], abs=20e-12)


def test_transfer_takes_a_slight_bend_and_refuses_a_strong_one():
    # slope moving by 5% and by 75% over the widths
    run.transfer_fit(transfer_wave(lambda w: 80e-6 * w - 96e-15 + 2e3 * (w - 1.3e-9) ** 2), 1.8)
    with pytest.raises(run.BenchError):
        run.transfer_fit(transfer_wave(lambda w: 80e-6 * w - 96e-15 + 3e4 * (w - 1.3e-9) ** 2), 1.8)


def test_transfer_refuses_a_wrong_sign():
    with pytest.raises(run.BenchError):
        run.transfer_fit(transfer_wave(lambda w: -80e-6 * w + 96e-15), 1.8)


def test_transfer_refuses_a_missing_edge():
    wave = transfer_wave(lambda w: 80e-6 * w - 96e-15)
    wave["v(fb)"][wave["time"] > run.TRANSFER_START + 3.5 / run.F_REF] = 0
    with pytest.raises(run.BenchError):
        run.transfer_fit(wave, 1.8)


# ---------------------------------------------------------------- start of the settling run

def tt_loop():
    fitted = {"centre": 0.8931, "k1": 135.5e6, "k2": 85.7e6, "f0": 2.63662e9, "vctrl_lock": 0.881,
              "varactor_load": 2.48e-12}
    loop_filter = {"c1": 120e-12, "r1": 11e3, "c2": 3.03e-12, "r3": 8e3, "c3": 1.52e-12}
    currents = {"i_eff": 79.6e-6, "i_dn": 79.3e-6, "charge_offset": -1.28e-9 * 79.6e-6}
    return run.model_loop(fitted, {"reset_delay": 520e-12}, loop_filter, currents)


def model_trend(loop, step, periods=257):
    from model.phasestep import phase_step_response
    error = np.asarray(phase_step_response(phase_step=step, periods=periods, **loop).error)[-50:]
    return error[-10:].mean() - error[:10].mean()


def test_start_phase_leaves_less_trend_than_either_end():
    loop = tt_loop()
    step = run.start_phase(loop, 257)
    assert run.PHASE_STEP_RANGE[0] <= step <= run.PHASE_STEP_RANGE[1]
    left = abs(model_trend(loop, step))
    assert left < 1e-12
    assert left < min(abs(model_trend(loop, end)) for end in run.PHASE_STEPS) / 2


def test_start_phase_follows_the_loop_gain():
    # a weaker pump leaves more of the slow mode for the same start, so the step that cancels it moves
    loop = tt_loop()
    weak = loop | {"i_cp": loop["i_cp"] * 0.6, "i_dn": loop["i_dn"] * 0.6, "i_bleed": loop["i_bleed"] * 0.6}
    assert abs(run.start_phase(weak, 257) - run.start_phase(loop, 257)) > 50e-12


# ---------------------------------------------------------------- reference buffer

def test_reference_delay_known_answer():
    placed = 14e-9 + np.arange(3) * 10e-9
    delay, catch = run.reference_delay(placed + 31e-12, placed, 40e-9)
    assert delay == pytest.approx(run.REF_BUFFER + 31e-12, abs=0.1e-12)
    assert catch == pytest.approx(14.031e-9, abs=0.1e-12)


def test_reference_delay_early_node_gives_a_shorter_delay():
    placed = 14e-9 + np.arange(2) * 10e-9
    delay, _ = run.reference_delay(placed - 20e-12, placed, 30e-9)
    assert delay == pytest.approx(run.REF_BUFFER - 20e-12, abs=0.1e-12)


@pytest.mark.parametrize("node", [[14.03e-9], [14.03e-9, 24.03e-9, 25e-9], [14.03e-9, 24.06e-9], [14.03e-9, 24.8e-9]])
def test_reference_delay_missing_or_uneven_edges_fail(node):
    with pytest.raises(run.BenchError):
        run.reference_delay(np.array(node), 14e-9 + np.arange(3) * 10e-9, 30e-9)


def test_counted_edges_start_at_the_catch_and_lag_the_first_fb_edge():
    edges = run.counted_edges(25.5e-9, 1.3e-9, 4, 14.1e-9, ((1, 100e-12),))
    assert edges[0] == pytest.approx(14.1e-9)
    assert edges[1] == pytest.approx(24.2e-9)
    assert edges[2] - edges[1] == pytest.approx(10.1e-9)


def test_counted_edges_refuse_a_compared_edge_far_from_the_catch():
    with pytest.raises(run.BenchError):
        run.counted_edges(25.5e-9, 1.3e-9, 4, 20e-9)
