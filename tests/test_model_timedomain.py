"""Oscillator tuning and the discrete-time loop against known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.network import Filter  # noqa: E402
from model.timedomain import Loop  # noqa: E402
from model.vco import Tuning  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
FILTER = Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12, 0.6e-12)
F_REF = 100e6
N = 26
I_CP = 133e-6
K_VCO = 75e6
V_LOCK = 0.85


def linear(vctrl):
    return N * F_REF + K_VCO * (vctrl - V_LOCK)


def run(loop, steps, **inputs):
    settings = dict(tuning=linear, n_inst=N, i_cp=I_CP) | inputs
    return [loop.step(**settings) for _ in range(steps)]


# Tuning

def test_tuning_from_table_known_coefficients():
    tuning = Tuning.from_table(CASES / "tuning_three_bands.csv")
    assert tuning.bands == [0, 1, 2]
    assert tuning.f0[1] == pytest.approx(2.65e9, rel=1e-9)
    assert tuning.k1[0] == pytest.approx(80e6, rel=1e-6)
    assert tuning.k2[0] == pytest.approx(5e6, rel=1e-4)
    assert tuning.k2[1] == pytest.approx(-4e6, rel=1e-4)
    assert tuning.frequency(0, 1.4) == pytest.approx(2.7455125e9, rel=1e-9)
    assert tuning.gain(0, 1.35) == pytest.approx(80e6 + 2 * 5e6 * 0.5, rel=1e-6)
    # a higher band sits lower in frequency
    assert tuning.frequency(0, 0.85) > tuning.frequency(1, 0.85) > tuning.frequency(2, 0.85)
    assert tuning.vctrl_for(2, 2.6e9 + 76e6 * 0.2) == pytest.approx(1.05, abs=1e-9)
    with pytest.raises(ValueError):
        tuning.vctrl_for(2, 2.7e9)
    with pytest.raises(KeyError):
        tuning.frequency(3, 0.85)


def test_tuning_from_the_measured_table():
    tuning = Tuning.from_table(ROOT / "doc" / "tables" / "vco_tuning_tt.csv")
    assert len(tuning.bands) == 32
    assert all(tuning.frequency(b, 0.85) > tuning.frequency(b + 1, 0.85) for b in range(31))
    assert all(tuning.gain(b, 0.85) > 0 for b in tuning.bands)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("f_ghz", "frequency"),
    lambda text: text.replace("2.650000000", "2.65x"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("1,0.85")),
    lambda text: text.split("band,")[0],
])
def test_tuning_rejects_garbled_table(tmp_path, change):
    path = tmp_path / "tuning.csv"
    path.write_text(change((CASES / "tuning_three_bands.csv").read_text()))
    with pytest.raises(ValueError):
        Tuning.from_table(path)


def test_tuning_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        Tuning.from_table(tmp_path / "absent.csv")


# Loop at lock

def test_lock_lag_is_the_bleed():
    # fb lags by bleed_ratio·T in lock, and a pump without bleed locks with fb on the reference
    steps = run(Loop(FILTER, vctrl=V_LOCK), 300)
    assert steps[-1].fb == pytest.approx(0.12 / F_REF, abs=2e-12)
    assert steps[-1].up - steps[-1].dn == pytest.approx(0.12 / F_REF, abs=2e-12)
    assert steps[-1].dn == pytest.approx(150e-12, abs=1e-15)
    assert steps[-1].cycles == pytest.approx(N, abs=1e-4)
    assert not steps[-1].updn
    free = run(Loop(FILTER, vctrl=V_LOCK, bleed_ratio=0.0, fb_first=0.0), 300, i_bleed=0.0)
    assert abs(free[-1].fb) < 2e-12


def test_release_places_the_first_edge():
    for delay in (-2e-9, 0.4e-9, 3e-9):
        loop = Loop(FILTER, vctrl=V_LOCK + 0.05, fb_first=delay)
        assert loop.step(tuning=linear, n_inst=N, i_cp=I_CP).fb == pytest.approx(delay, abs=1e-15)
    with pytest.raises(ValueError):
        Loop(FILTER, fb_first=6e-9)


def test_small_phase_step_against_continuous_loop():
    # a 20 ps reference step against 1/(1 + G) of the continuous loop, G = I_cp K_vco Z(s) / (N s)
    steady, stepped = Loop(FILTER, vctrl=V_LOCK), Loop(FILTER, vctrl=V_LOCK)
    run(steady, 5)
    run(stepped, 5)
    delta = 20e-12
    stepped.shift_reference(delta)
    count = 400
    moved = np.array([s.fb for s in run(stepped, count)]) - np.array([s.fb for s in run(steady, count)])

    def continuous(gain):
        c1, r1, c2, r3, c3 = FILTER.c1, FILTER.r1, FILTER.c2, FILTER.r3, FILTER.c3_total
        shunt = (np.polyadd(np.polyadd(c2 * np.polymul([r1 * c1, 1], [r3 * c3, 1]), c1 * np.array([r3 * c3, 1])),
                            c3 * np.array([r1 * c1, 1])))
        numerator = np.polymul([1, 0, 0], shunt)
        denominator = np.polyadd(numerator, gain * np.array([r1 * c1, 1]))
        _, response = signal.step(signal.lti(numerator, denominator), T=np.arange(count) / F_REF)
        return -delta * response

    expected = continuous(I_CP * K_VCO / N)
    assert np.max(np.abs(moved - expected)) < 0.05 * delta
    assert moved[0] == pytest.approx(-delta, rel=0.01)
    assert np.max(moved) > 0.1 * delta  # the overshoot of a 60° loop
    for wrong in (2.0, 0.5):
        assert np.max(np.abs(moved - continuous(wrong * I_CP * K_VCO / N))) > 0.1 * delta


def test_reference_later_means_fb_earlier():
    loop = Loop(FILTER, vctrl=V_LOCK)
    before = run(loop, 50)[-1].fb
    loop.shift_reference(0.5e-9)
    after = run(loop, 1)[0]
    assert after.fb == pytest.approx(before - 0.5e-9, abs=5e-12)
    # fb now comes earlier, so UP is shorter and the loop slows the oscillator: vctrl falls
    assert after.up < 0.12 / F_REF
    assert run(loop, 20)[-1].vctrl < after.vctrl


# Pump off, leakage and force

def test_leakage_discharges_the_filter():
    leak = 1e-9
    loop = Loop(FILTER, vctrl=V_LOCK, leakage=leak)
    steps = run(loop, 1000, enable=False)
    total = FILTER.c1 + FILTER.c2 + FILTER.c3_total
    # after the first few R1·C1 the whole capacitance discharges together
    assert steps[499].vctrl - steps[999].vctrl == pytest.approx(leak * 500 / F_REF / total, rel=0.01)
    assert all(s.up == 0 and s.dn == 0 for s in steps)
    assert steps[-1].charge == pytest.approx(-leak / F_REF, rel=1e-9)


def test_force_pulls_to_vmid():
    loop = Loop(FILTER, vctrl=1.2, vmid=0.85, r_force=17e3)
    steps = run(loop, 3000, enable=False, force=True)
    assert steps[-1].vctrl == pytest.approx(0.85, abs=1e-3)
    assert steps[0].vctrl > steps[100].vctrl > steps[-1].vctrl


def test_cycles_count_the_oscillator():
    loop = Loop(FILTER, vctrl=V_LOCK, fb_first=None)
    steps = run(loop, 3, enable=False, tuning=lambda v: 2.5e9 + 0 * v)
    assert steps[-1].cycles == pytest.approx(25.0, rel=1e-9)
    assert steps[-1].fb_edges == () and np.isnan(steps[-1].fb)


def test_fast_oscillator_gives_two_edges():
    loop = Loop(FILTER, vctrl=V_LOCK, fb_first=-4e-9)
    steps = run(loop, 4, enable=False, tuning=lambda v: 2 * N * F_REF + 0 * v)
    assert len(steps[-1].fb_edges) == 2
    assert steps[-1].fb_edges[1] - steps[-1].fb_edges[0] == pytest.approx(0.5 / F_REF, rel=1e-9)


def test_step_rejects_bad_tuning():
    loop = Loop(FILTER)
    with pytest.raises(ValueError):
        loop.step(tuning=Tuning.from_table(CASES / "tuning_three_bands.csv"), n_inst=N, i_cp=I_CP)
    with pytest.raises(TypeError):
        loop.step(tuning=2.6e9, n_inst=N, i_cp=I_CP)


# Start off lock, as the closed-loop bench starts

def test_phase_step_response():
    from model.phasestep import lock_lag, phase_step_response

    tuning = lambda vctrl: 2.635e9 + 75e6 * (vctrl - 0.85)
    result = phase_step_response(FILTER, tuning, I_CP, vctrl_offset=0.030, phase_step=1e-9, periods=400)
    assert result.lag == pytest.approx(0.12 / F_REF, rel=1e-12)
    assert result.vctrl_lock == pytest.approx(0.85, abs=1e-6)
    assert result.raw[0] == pytest.approx(result.lag - 1e-9, abs=1e-15)
    assert result.error[0] == pytest.approx(result.raw[0], abs=1e-18)
    settled = result.error[-50:]
    assert np.ptp(settled) < 10e-12
    # fb started early and vctrl high, so the loop first slows the oscillator: vctrl falls below lock
    assert result.vctrl.min() < 0.85 - 0.03
    assert abs(result.vctrl[-1] - 0.85) < 2e-3
    assert set(np.unique(result.counts)) <= set(range(22, 31))
    # a pattern given by the caller is used as it is, and one that runs out fails
    fixed = phase_step_response(FILTER, tuning, I_CP, n_int=1, frac_code=0, counts=[26] * 60, periods=50)
    assert list(fixed.counts) == [26] * 50
    with pytest.raises(ValueError):
        phase_step_response(FILTER, tuning, I_CP, counts=[26] * 20, periods=50)
    assert lock_lag(F_REF, 150e-12, 100e-6, 102e-6, 12e-6) == pytest.approx((12e-6 * 1e-8 + 102e-6 * 150e-12)
                                                                           / 100e-6 - 150e-12)
