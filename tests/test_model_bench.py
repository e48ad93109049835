"""The model bench's readers and fits on signals with known answers, and on garbled inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import scripts  # noqa: E402
from model.network import Filter  # noqa: E402

extract = scripts.load("model_extract", "benches/model/extract.py")
bench = scripts.load("model_run", "benches/model/run.py")


# Tables and lines

def write(path, text):
    path.write_text(text)
    return path


def test_read_table_real_and_complex(tmp_path):
    path = write(tmp_path / "t.txt", " frequency v(a) v(a) v(b)\n 1 2 3 4\n 10 5 6 7\n")
    table = extract.read_table(path, ("frequency", "v(a)", "v(b)"))
    assert list(table["frequency"]) == [1, 10]
    assert list(table["v(a)"]) == [2 + 3j, 5 + 6j]
    assert list(table["v(b)"]) == [4, 7]


@pytest.mark.parametrize("text", ["", " time v(p)\n", " time v(p)\n 1 x\n", " time v(p)\n 1 2 3\n",
                                  " time v(q)\n 1 2\n", " time v(p)\n 1 nan\n"])
def test_read_table_rejects_garbled(tmp_path, text):
    with pytest.raises(extract.ExtractError):
        extract.read_table(write(tmp_path / "t.txt", text), ("time", "v(p)"))


def test_read_table_missing(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.read_table(tmp_path / "absent.txt", ("time",))


def test_frequency_points():
    text = "noise\npoint 12 0.85000 1.80000 3.8E-09\npoint 12 0.30000 1.80000 4.0E-09\n"
    found = extract.frequency_points(text, 10)
    assert found[(12, 0.85, 1.8)] == pytest.approx(10 / 3.8e-9)
    assert found[(12, 0.3, 1.8)] < found[(12, 0.85, 1.8)]
    for bad in ["", "point 12 0.85 1.8\n", "point 12 0.85 1.8 failed\n", "point 12 0.85 1.8 0\n"]:
        with pytest.raises(extract.ExtractError):
            extract.frequency_points(bad, 10)


# Crossings and the impulse sensitivity

def test_rising_crossings():
    time = np.linspace(0, 10e-9, 20001)
    crossings = extract.rising_crossings(time, np.sin(2 * np.pi * 1e9 * (time - 0.1e-9)))
    assert crossings == pytest.approx(0.1e-9 + np.arange(10) * 1e-9, abs=1e-15)


def tank_record(period=0.4e-9, count=20, spacing=3, drift=2e-5, steps=None):
    """A tank waveform with a slow frequency drift, and the kick times; with steps (rad at each kick) the phase
    steps there. The unkicked and kicked records share the drift, as two runs of one deck do."""
    kicks = [3e-9 + 3 * period + (k * spacing + k / count) * period for k in range(count)]
    time = np.arange(0, kicks[-1] + 6 * period, period / 200)
    phase = 2 * np.pi * time / period * (1 + drift * time / 10e-9)
    if steps is not None:
        for kick, step in zip(kicks, steps):
            phase = phase + np.where(time > kick, step, 0.0)
    difference = np.sin(phase)
    return time, 0.9 + difference / 2, 0.9 - difference / 2, kicks


def kicked(sensitivity, charge, even=0.0, **options):
    """Records kicked by +charge and -charge: each kick steps the phase by h(θ)·q plus an even part (alike for
    both signs, as the amplitude's second-order share is)."""
    time, vp, vn, kicks = tank_record(**options)
    period = options.get("period", 0.4e-9)
    plain_phase = 2 * np.pi * np.asarray(kicks) / period
    records = {}
    for sign in (1, -1):
        steps = [sensitivity(theta % (2 * np.pi)) * sign * charge + even for theta in plain_phase]
        records[sign] = tank_record(steps=steps, **options)
    return (time, vp, vn), records, kicks


@pytest.mark.parametrize("gain, offset", [(2.4e11, 0.0), (1.0e11, -1.6e11)])
def test_kick_sensitivity_against_unkicked_run(gain, offset):
    truth = lambda theta: gain * np.cos(theta) + offset
    charge = 40e-15
    plain, records, kicks = kicked(truth, charge, even=3e-3)
    steps = {}
    for sign, (time, vp, vn, _) in records.items():
        steps[sign], phase, period = extract.kick_steps(time, vp, vn, kicks, plain)
    assert period == pytest.approx(0.4e-9, rel=1e-3)
    h, even = extract.kick_sensitivity(steps[1], steps[-1], period, charge)
    assert h == pytest.approx(truth(phase), abs=0.02 * gain)
    assert np.mean(h) == pytest.approx(offset, abs=0.02 * gain)
    assert even == pytest.approx(3e-3, abs=3e-4)
    # the signs swapped read h with the opposite sign, so a swapped kick is caught
    swapped, _ = extract.kick_sensitivity(steps[-1], steps[1], period, charge)
    assert swapped == pytest.approx(-h)
    # one sign alone carries the even part into h: the reason for both signs
    alone = -2 * np.pi * steps[1] / period / charge
    assert abs(np.mean(alone) - offset) > 0.5e11


def test_kick_steps_need_a_matching_unkicked_run():
    plain, records, kicks = kicked(lambda theta: 1e11 * np.cos(theta), 40e-15)
    time, vp, vn, _ = records[1]
    with pytest.raises(extract.ExtractError):
        extract.kick_steps(time[time < kicks[-1]], vp[time < kicks[-1]], vn[time < kicks[-1]], kicks,
                           tuple(column[plain[0] < kicks[-1]] for column in plain))
    other = tank_record(period=0.5e-9)
    with pytest.raises(extract.ExtractError):
        extract.kick_steps(time, vp, vn, kicks, other[:3])
    with pytest.raises(extract.ExtractError):
        extract.kick_sensitivity(np.ones(3), np.ones(4), 0.4e-9, 40e-15)


# Pump currents

def pump_files(folder, codes, centre, up_ua, bleed_ratio=0.12, dn_ratio=1.01, slope=-0.01):
    """The bench's pump tables for a pump of known currents; returns the printed DN-on current."""
    for code in codes:
        up = up_ua(code) * 1e-6
        write(folder / f"pump_{code}_up.txt", f" v-sweep i(vhold)\n 0 {-bleed_ratio * up}\n 1.8 {up - bleed_ratio * up}\n")
    up = up_ua(centre) * 1e-6
    rows = [f" {v} {(-bleed_ratio + state) * up * (1 + slope * (v - 0.85))}" for state in (0, 1) for v in (0.3, 1.4)]
    write(folder / f"pump_{centre}_ends.txt", " v-sweep i(vhold)\n" + "\n".join(rows) + "\n")
    return -bleed_ratio * up - dn_ratio * up


def test_pump_currents_known_answer(tmp_path):
    up_ua = lambda code: 4 * (20 + code)
    dn_on = pump_files(tmp_path, [10, 13], 13, up_ua)
    currents = extract.PumpCurrents(tmp_path, [10, 13], 13, 0.85, (0.3, 1.4), dn_on)
    up, dn, bleed = currents(10, 0.85)
    assert up == pytest.approx(120e-6, rel=1e-9)
    assert dn == pytest.approx(1.01 * 120e-6, rel=1e-9)
    assert bleed == pytest.approx(0.12 * 120e-6, rel=1e-9)
    assert currents(13, 1.4)[0] == pytest.approx(132e-6 * (1 - 0.01 * 0.55), rel=1e-6)
    assert currents(13, 0.3)[0] > currents(13, 1.4)[0]


def test_pump_currents_reject_garbled(tmp_path):
    dn_on = pump_files(tmp_path, [10, 13], 13, lambda code: 4 * (20 + code))
    write(tmp_path / "pump_10_up.txt", " v-sweep i(vhold)\n 0 -1e-5\n")
    with pytest.raises(extract.ExtractError):
        extract.PumpCurrents(tmp_path, [10, 13], 13, 0.85, (0.3, 1.4), dn_on)
    dn_on = pump_files(tmp_path, [10, 13], 13, lambda code: -4 * (20 + code))
    with pytest.raises(extract.ExtractError):
        extract.PumpCurrents(tmp_path, [10, 13], 13, 0.85, (0.3, 1.4), dn_on)
    dn_on = pump_files(tmp_path, [10, 13], 13, lambda code: 4 * (20 + code))
    with pytest.raises(extract.ExtractError):
        extract.PumpCurrents(tmp_path, [10, 13], 13, 0.85, (0.3, 1.4), 0.0)


# Filter values from the AC run

def test_filter_fit_known_answer():
    truth = Filter(118e-12, 11.3e3, 3.1e-12, 14.6e3, 1.55e-12)
    f = np.logspace(4, 9, 51)
    s = 2j * np.pi * f
    vcp = 1 / truth.admittance(s)
    fitted, misfit = extract.fit_filter(f, vcp, vcp * truth.transfer(s), Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12))
    for name in ("c1", "r1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-4)
    assert misfit < 1e-6
    # a network the five values can't describe fails
    with pytest.raises(extract.ExtractError):
        extract.fit_filter(f, vcp * (1 + 0.3 * f / 1e9), vcp * truth.transfer(s), truth)


# Band search over a synthetic bank

def test_bands_in_use_from_the_logic_rules():
    # a bank falling 20 MHz a code from 2.9 GHz: targets 2.535 to 2.665 GHz pick the nearest bands
    bands = bench.bands_in_use(lambda band: 2.9e9 - 20e6 * band)
    assert bands == list(range(12, 19))
    shifted = bench.bands_in_use(lambda band: 2.95e9 - 20e6 * band)
    assert shifted == list(range(14, 22))


# Lock points and counts

def test_lock_targets_cover_the_window_inside_the_range():
    reach = bench.WINDOW_HZ + bench.RESOLUTION_HZ
    assert bench.WINDOW_HZ == pytest.approx(12e6)
    assert bench.RESOLUTION_HZ == pytest.approx(3.125e6)
    targets = bench.lock_targets(2.6e9)
    assert min(targets) == pytest.approx(2.6e9 - reach)
    assert max(targets) == pytest.approx(2.6e9 + reach)
    # a band whose window passes the range's end keeps only the targets a write can set
    edge = bench.lock_targets(2.54e9)
    assert min(edge) >= 2.535e9 and max(edge) == pytest.approx(2.54e9 + reach)


def test_gain_counts_are_whole_cycles_at_each_level():
    curve = lambda v: 2.6e9 + 100e6 * (v - 0.85)
    counts = bench.gain_counts(curve, (0.65, 0.85, 1.05))
    window = bench.rules.GAIN_WINDOW
    assert counts == tuple(int(np.floor(curve(v) / 8 * window / 100e6)) for v in (0.65, 0.85, 1.05))
    assert counts[2] - counts[1] == pytest.approx(20e6 / 8 * window / 100e6, abs=1)


# Running ngspice

def test_runner_fails_on_an_ngspice_error(tmp_path):
    runner = bench.Runner(tmp_path, tmp_path / "netlist.spice")
    assert "= 2" in runner.run("good", "good\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        runner.run("bad", "bad\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    assert set(runner.cpu) == {"good", "bad"}


def test_pump_codes_between_measured(tmp_path):
    up_ua = lambda code: 4 * (20 + code)
    dn_on = pump_files(tmp_path, [7, 10, 13], 10, up_ua)
    currents = extract.PumpCurrents(tmp_path, [7, 10, 13], 10, 0.85, (0.3, 1.4), dn_on)
    for code in (7, 8, 11, 13):
        assert currents(code, 0.85)[0] == pytest.approx(up_ua(code) * 1e-6, rel=1e-9)
    for code in (6, 14):
        with pytest.raises(extract.ExtractError):
            currents(code, 0.85)


def test_notes_inside_an_echoed_line_are_taken_out():
    text = ("kit_resistor xbias.xrq 46986.4 46762.7\nkit_resistor xvco.xholdr 1Note: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\n.9913E+06 1.99107E+06\nNote: alone\nkit_resistor a 2 1\n"
            "kit_resistor xvco.xrl5 16212.6 16021.9Note: Dynamic gmin stepping completed\n\n"
            "kit_resistor xvco.xrs2n 46214 Note: Starting dynamic gmin stepping\n46023.4\n"
            "kit_resistoNote: Starting dynamic gmin stepping\nWarning: singular\nr xvco.xrs4p 46214 46023.4\n")
    assert bench.rejoined(text).splitlines() == [
        "kit_resistor xbias.xrq 46986.4 46762.7", "kit_resistor xvco.xholdr 1.9913E+06 1.99107E+06",
        "kit_resistor a 2 1", "kit_resistor xvco.xrl5 16212.6 16021.9", "kit_resistor xvco.xrs2n 46214 46023.4",
        "kit_resistor xvco.xrs4p 46214 46023.4"]


def test_range_messages_inside_an_echoed_line_are_taken_out():
    text = ("kit_resistor xvco.xfilter 1.99059E+06 1.99036E+06\n"
            "kit_resistor xvco.xholdr 2.98705E+0Error: -2931.95 out of range for cosh\n"
            "    in line b.xvco.xvar5n.bcg\n\nNote: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\nError: -2931.95 out of range for cosh\n"
            "    in line b.xvco.xvar5n.bcg\n\nNote: Dynamic gmin stepping completed\n6 2.98683E+06\n"
            "kit_resistor xvco.xrl2 9459.23 9235.54\nError: no such vector kr_total_3\n")
    assert bench.rejoined(text).splitlines() == [
        "kit_resistor xvco.xfilter 1.99059E+06 1.99036E+06", "kit_resistor xvco.xholdr 2.98705E+06 2.98683E+06",
        "kit_resistor xvco.xrl2 9459.23 9235.54", "Error: no such vector kr_total_3"]


# Operating point of the edge decks

FAILED_OP = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xvco.xvar5p.p2
Warning: source stepping failed
"""


def test_operating_point_failed_on_both_steppings():
    assert bench.operating_point_failed(FAILED_OP)


def test_operating_point_found_by_source_stepping_or_at_once():
    assert not bench.operating_point_failed(FAILED_OP.replace("Warning: source stepping failed",
                                                              "Note: Source stepping completed"))
    assert not bench.operating_point_failed("Note: True gmin stepping completed\n")
    assert not bench.operating_point_failed("")


class FakeRunner:
    def __init__(self, logs):
        self.logs, self.options = list(logs), []

    def run(self, name, text):
        self.options.append(next(line for line in text.splitlines() if line.startswith(".option")))
        return self.logs.pop(0)


class FakeDecks:
    vdd = 1.8

    def edge_deck(self, title, body, replace, flat, saved, stop, step, table, options):
        return f"{title}\n{options}\n"


def test_edge_deck_tries_each_option_set_until_an_operating_point(monkeypatch):
    monkeypatch.setattr(bench.edges, "Flat", lambda: type("F", (), {"nets": set()})())
    monkeypatch.setattr(bench.edges, "flatten", lambda *args, **kwargs: None)
    runner = FakeRunner([FAILED_OP, FAILED_OP, FAILED_OP])
    with pytest.raises(bench.BenchError, match="no operating point"):
        bench.edge_noise(runner, FakeDecks(), {}, "divider", ["xpre a b c prescaler"], ["xpre"], {}, 1e-9, 0.0,
                         options=bench.DIVIDER_OPTIONS)
    assert runner.options == list(bench.DIVIDER_OPTIONS)
