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


def synthetic_kicks(sensitivity, charge=40e-15, period=0.4e-9, count=20, spacing=3, drift=2e-5):
    """A tank waveform whose phase steps by sensitivity(θ)·charge at each kick, with a slow frequency drift."""
    kicks = [3e-9 + 3 * period + (k * spacing + k / count) * period for k in range(count)]
    time = np.arange(0, kicks[-1] + 6 * period, period / 200)
    phase = 2 * np.pi * time / period * (1 + drift * time / 10e-9)
    for kick in kicks:
        theta = np.interp(kick, time, phase) % (2 * np.pi)
        phase = phase + np.where(time > kick, sensitivity(theta) * charge, 0.0)
    difference = np.sin(phase)
    return time, 0.9 + difference / 2, 0.9 - difference / 2, kicks, charge, period


@pytest.mark.parametrize("gain, offset", [(2.4e11, 0.0), (1.0e11, 0.3e11)])
def test_kick_sensitivity_known_answer(gain, offset):
    truth = lambda theta: gain * np.cos(theta) + offset
    time, vp, vn, kicks, charge, period = synthetic_kicks(truth)
    phase, h, measured, residual = extract.kick_sensitivity(time, vp, vn, kicks, charge)
    assert measured == pytest.approx(period, rel=1e-3)
    assert h == pytest.approx(truth(phase), abs=0.03 * gain)
    assert np.mean(h) == pytest.approx(offset, abs=0.02 * gain)
    # p and n swapped: the same kicks read from the other crossing, half a cycle on
    _, swapped, _, _ = extract.kick_sensitivity(time, vn, vp, kicks, charge)
    assert np.mean(swapped) == pytest.approx(offset, abs=0.02 * gain)


def test_kick_sensitivity_needs_clean_cycles():
    time, vp, vn, kicks, charge, _ = synthetic_kicks(lambda theta: 1e11 * np.cos(theta))
    with pytest.raises(extract.ExtractError):
        extract.kick_sensitivity(time[time < kicks[-1]], vp[time < kicks[-1]], vn[time < kicks[-1]], kicks, charge)


# Tank tuning between measured bands

L_TANK = 1.2e-9


def tank_frequency(band, vctrl, unit=14e-15, swing=0.0):
    varactor = 0.5e-12 - 0.3e-12 * (vctrl - 0.85) * (1 + swing * band) + 0.05e-12 * (vctrl - 0.85) ** 2
    return 1 / (2 * np.pi * np.sqrt(L_TANK * (2.6e-12 + unit * band + varactor)))


@pytest.mark.parametrize("low, high", [(10, 18), (18, 10)])
def test_tank_tuning_between_bands(low, high):
    points = {(b, v): tank_frequency(b, v, swing=0.01) for b in (low, high) for v in (0.3, 0.85, 1.4)}
    points |= {(b, 0.85): tank_frequency(b, 0.85, swing=0.01) for b in (8, 14)}
    tank = extract.TankTuning(points, 0.85, (0.3, 1.4))
    for (band, vctrl), f in points.items():
        assert tank.frequency(band, vctrl) == pytest.approx(f, rel=1e-9)
    for band in (11, 12, 13, 15, 16, 17):
        for vctrl in (0.3, 0.6, 0.85, 1.1, 1.4):
            assert tank.frequency(band, vctrl) == pytest.approx(tank_frequency(band, vctrl, swing=0.01), abs=0.5e6)
    tuning = tank.tuning([12, 16])
    assert tuning.gain(12, 0.85) == pytest.approx(
        (tank_frequency(12, 0.86, swing=0.01) - tank_frequency(12, 0.84, swing=0.01)) / 0.02, rel=0.02)


def test_tank_tuning_rejects_bad_points():
    points = {(b, v): tank_frequency(b, v) for b in (10, 18) for v in (0.3, 0.85, 1.4)}
    with pytest.raises(extract.ExtractError):
        extract.TankTuning({k: v for k, v in points.items() if k[1] == 0.85}, 0.85, (0.3, 1.4))
    with pytest.raises(extract.ExtractError):
        extract.TankTuning({k: v for k, v in points.items() if k[0] == 10}, 0.85, (0.3, 1.4))
    swapped = dict(points)
    swapped[(10, 0.85)], swapped[(18, 0.85)] = points[(18, 0.85)], points[(10, 0.85)]
    with pytest.raises(extract.ExtractError):
        extract.TankTuning(swapped, 0.85, (0.3, 1.4))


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


# Running ngspice

def test_runner_fails_on_an_ngspice_error(tmp_path):
    runner = bench.Runner(tmp_path)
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
