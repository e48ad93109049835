"""Noise transfers, jitter integration and the modulator's noise through the piecewise-linear pump."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.loop import LockPoint  # noqa: E402
from model.network import Filter  # noqa: E402

CARRIER = 2.6e9
REVISION_3 = Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12, 0.6e-12)
FIRST_PLAN = Filter(42e-12, 17e3, 2.1e-12, 10e3, 2e-12)
POINT = LockPoint(133e-6, 75e6, 26, REVISION_3)
FRAC_035 = 367002


# Jitter integration

def test_flat_spectrum_to_known_jitter():
    # −100 dBc/Hz flat from 10 kHz to 50 MHz: phase 0.1 rad rms, 6.12 ps at 2.6 GHz
    f = np.logspace(3, 9, 61)
    s_phi = np.full(f.shape, 2e-10)
    expected = np.sqrt(2e-10 * (50e6 - 10e3)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(f, s_phi, CARRIER) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(6.12e-12, rel=1e-3)


def test_power_law_to_known_jitter():
    # L = −110 dBc/Hz at 1 MHz falling 20 dB a decade: ∫ 2 L0 (1 MHz/f)² df = 2 L0 (1 MHz)² (1/f1 − 1/f2)
    f = np.logspace(3, 9, 13)
    s_phi = 2e-11 * (1e6 / f) ** 2
    expected = np.sqrt(2e-11 * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(f, s_phi, CARRIER) == pytest.approx(expected, rel=1e-6)
    # four times the spectrum is twice the jitter; the band's edges count
    assert noise.integrated_jitter(f, 4 * s_phi, CARRIER) == pytest.approx(2 * expected, rel=1e-6)
    assert noise.integrated_jitter(f, s_phi, CARRIER, band=(100e3, 50e6)) < 0.4 * expected


@pytest.mark.parametrize("f, s_phi", [
    (np.logspace(5, 9, 5), np.ones(5)),          # starts above 10 kHz
    (np.logspace(3, 7, 5), np.ones(5)),          # stops below 50 MHz
    (np.logspace(3, 9, 5), np.array([1, 1, np.nan, 1, 1])),
    (np.logspace(3, 9, 5)[::-1], np.ones(5)),
    (np.logspace(3, 9, 5), -np.ones(5)),
    (np.logspace(3, 9, 5), np.ones(4)),
])
def test_jitter_rejects_bad_spectra(f, s_phi):
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, s_phi, CARRIER)


# Transfers

def test_reference_noise_shape_and_transfer():
    assert noise.dbc(noise.reference_psd(10e3)) == pytest.approx(-140, abs=0.2)
    assert noise.dbc(noise.reference_psd(10e6)) == pytest.approx(-155, abs=0.01)
    # in band the output carries N² of the reference, far out the loop removes it
    low = noise.through_reference(POINT, 1e3, 1.0)
    assert low == pytest.approx(26 ** 2, rel=0.01)
    assert noise.through_reference(POINT, 50e6, 1.0) < 1e-2 * 26 ** 2


def test_pump_and_control_transfers():
    # a pump current noise S_i appears in band as (2πN/I_cp)² S_i, a vctrl noise far out as (K_vco/f)² S_v
    assert noise.through_pump(POINT, 1e3, 1.0) == pytest.approx((2 * np.pi * 26 / 133e-6) ** 2, rel=0.01)
    assert noise.through_control(POINT, 40e6, 1.0) == pytest.approx((75e6 / 40e6) ** 2, rel=0.02)
    assert noise.through_control(POINT, 40e6, 1.0, gain=20e6) == pytest.approx((20e6 / 40e6) ** 2, rel=0.02)
    assert noise.through_oscillator(POINT, 1e3, 1.0) < 1e-4
    assert noise.through_oscillator(POINT, 50e6, 1.0) == pytest.approx(1.0, rel=0.01)


def test_pump_noise_over_the_cycle():
    f = np.logspace(3, 9, 13)
    idle = 1e-24 * (1 + 1e6 / f)
    up = idle + 4e-24 * (1 + 1e5 / f)
    both = up + 2e-24
    total = noise.pump_psd(f, idle, up, both, up_fraction=0.135, dn_fraction=0.015)
    far = f[-1]
    assert total[-1] == pytest.approx(1e-24 * (1 + 1e6 / far) + 0.135 * 4e-24 * (1 + 1e5 / far) + 0.015 * 2e-24,
                                      rel=1e-3)
    # the slow part of a switched source counts with the square of its duty
    assert total[0] == pytest.approx(idle[0] + 0.135 * 4e-24 + 0.135 ** 2 * 4e-24 * 1e5 / f[0] + 0.015 * 2e-24,
                                     rel=1e-3)
    with pytest.raises(ValueError):
        noise.pump_psd(f[:5], idle[:5], up[:5], both[:5], 0.1, 0.01)


def test_sensitivity_known_answer():
    # a sinusoidal sensitivity with white noise: S_φ = h_rms² S_w / (2πf)²; flicker reaches it through h's mean
    phase = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    h = 1e12 * (np.cos(phase) + 0.1)
    white = np.full(32, 1e-22)
    flicker_f = np.array([1e3, 1e9])
    flicker = np.tile(1e-22 * 1e6 / flicker_f, (32, 1))
    model = noise.Sensitivity(phase, h, white, flicker_f, flicker)
    f = 1e6
    expected = (np.mean(h ** 2) * 1e-22 + (0.1e12) ** 2 * 1e-22) / (2 * np.pi * f) ** 2
    assert model.free_running(f) == pytest.approx(expected, rel=1e-6)
    assert model.rms() == pytest.approx(1e12 * np.sqrt(0.5 + 0.01), rel=1e-9)
    assert model.dc() == pytest.approx(0.1e12, rel=1e-9)


# Modulator through the pump (design review R12)

def quantisation_jitter(network, bleed, mismatch):
    tuning = lambda vctrl: 2.635e9 + 75e6 * (vctrl - 0.85)
    f, s_phi, _ = noise.modulator_noise(network, tuning, 133e-6, 1, FRAC_035, bleed_ratio=bleed,
                                        mismatch=mismatch, periods=4096, settle=500, segment=1024)
    f = np.concatenate(([10e3], f))
    return noise.integrated_jitter(f, np.concatenate(([s_phi[0]], s_phi)), 2.635e9)


@pytest.fixture(scope="module")
def jitters():
    cases = {"bleed": (0.12, 0.0), "bleed_2pct": (0.12, 0.02), "matched": (0.0, 0.0), "no_bleed_2pct": (0.0, 0.02)}
    return {name: quantisation_jitter(REVISION_3, *case) for name, case in cases.items()}


def test_modulator_jitter_of_the_revised_filter(jitters):
    # the architecture's budget gives 0.30 ps to the modulator with this filter
    assert 0.25e-12 < jitters["bleed"] < 0.35e-12


def test_bleed_stops_folding(jitters):
    assert jitters["bleed_2pct"] == pytest.approx(jitters["bleed"], abs=0.01e-12)
    assert jitters["matched"] == pytest.approx(jitters["bleed"], abs=0.02e-12)
    folded = np.sqrt(jitters["no_bleed_2pct"] ** 2 - jitters["matched"] ** 2)
    assert 0.15e-12 < folded < 0.6e-12


def test_bit_true_modulator_against_its_linear_shape():
    # between 1 and 20 MHz the bit-true run follows N²|H|² times (2π/N)² 2/(12 f_ref) (2 sin πf/f_ref)⁴
    tuning = lambda vctrl: 2.635e9 + 75e6 * (vctrl - 0.85)
    f, s_phi, _ = noise.modulator_noise(REVISION_3, tuning, 133e-6, 1, FRAC_035, periods=4096, settle=500,
                                        segment=512)
    point = LockPoint(133e-6, 75e6, 25 + 1 + FRAC_035 / 2 ** 20, REVISION_3)
    linear = noise.through_reference(point, f, noise.quantisation_psd(f, point.n))
    band = (f > 1e6) & (f < 20e6)
    assert abs(np.mean(10 * np.log10(s_phi[band] / linear[band]))) < 1.5
    # the shape's order is right: one order less would sit far off below 4 MHz
    low = (f > 1e6) & (f < 4e6)
    assert abs(np.mean(10 * np.log10(s_phi[low] / linear[low]))) < 2
    wrong = linear / (2 * np.sin(np.pi * f / 100e6)) ** 2
    assert abs(np.mean(10 * np.log10(s_phi[low] / wrong[low]))) > 10


def test_first_plan_filter_passes_more_quantisation(jitters):
    assert quantisation_jitter(FIRST_PLAN, 0.12, 0.0) > 1.4 * jitters["bleed"]


# Modulator below the band a short run resolves

def test_dither_walk_against_a_long_bit_true_run():
    # 2^19 periods of the bit-true MASH with its LSB dither: the divider's phase is the running sum of
    # y - frac (frac's mean taken half an LSB up by the dither); its spectrum from 10 kHz to 1 MHz is the
    # dither's random walk, 2 (2^-40/4) / (f_ref (2 sin πf/f_ref)²) cycles²/Hz
    from model.mash import Mash111
    mash = Mash111(FRAC_035, n_int=1, dither=True)
    for _ in range(64):
        mash.clock()
    y = mash.sequence(1 << 19).astype(float)
    phase = np.cumsum(y - (FRAC_035 + 0.5) / 2 ** 20)
    f, density = signal.welch(phase, fs=100e6, nperseg=1 << 15, detrend="linear")
    n = 26 + FRAC_035 / 2 ** 20
    expected = noise.modulator_closed_form(f[1:], n) / (2 * np.pi / n) ** 2
    for low, high in ((6e3, 30e3), (30e3, 200e3), (200e3, 1e6)):
        inside = (f[1:] >= low) & (f[1:] < high)
        assert 10 * np.log10(np.mean(density[1:][inside] / expected[inside])) == pytest.approx(0, abs=0.8)
    # the known value at 10 kHz, N = 26: (2π/26)² · 2 · 2^-42 / (1e8 · (2 sin(π·1e-4))²)
    at = noise.dither_walk_psd(10e3, 26)
    assert at == pytest.approx((2 * np.pi / 26) ** 2 * 2 * 2.0 ** -42 / (1e8 * (2 * np.sin(np.pi * 1e-4)) ** 2))
    assert noise.dbc(at * 26 ** 2) == pytest.approx(-126.4, abs=0.1)


def test_closed_form_is_the_walk_at_low_offsets():
    f = np.array([1e4, 1e5, 1e7])
    walk, shaped = noise.dither_walk_psd(f, 26), noise.quantisation_psd(f, 26)
    assert noise.modulator_closed_form(f, 26) == pytest.approx(walk + shaped)
    assert shaped[0] < 1e-6 * walk[0] and shaped[2] > walk[2]


# Edge timing from a held node's noise

def test_edge_timing_known_answer():
    # white 1e-23 A²/Hz for 40 ps before the crossing, 100 µA charging the node: each edge moves by
    # σ² = (S/2)·T/I² = 2e-26 s², spread over 0 to f_ref/2 as 2σ²/f_ref
    f = np.logspace(4, np.log10(5e7), 41)
    psd = noise.edge_timing_psd(f, 1e-23, np.zeros_like(f), 40e-12, 100e-6, 100e6)
    assert psd == pytest.approx(np.full(f.shape, 2 * 2e-26 / 100e6))
    assert np.sqrt(np.trapezoid(psd, f) + psd[0] * f[0]) == pytest.approx(np.sqrt(2e-26), rel=1e-3)
    # twice the current halves the timing; a slow part passes with the window squared
    assert noise.edge_timing_psd(f, 1e-23, 0 * f, 40e-12, 200e-6, 100e6) == pytest.approx(psd / 4)
    slow = noise.edge_timing_psd(f, 0.0, 1e-20 * 1e4 / f, 40e-12, 100e-6, 100e6)
    assert slow[0] == pytest.approx(1e-20 * (40e-12) ** 2 / (100e-6) ** 2)
    # nothing above half the edge rate
    assert noise.edge_timing_psd(f, 1e-23, 0 * f, 40e-12, 100e-6, 20e6)[-1] == 0.0
    for bad in ((1e-23, 0 * f, 0.0, 100e-6, 100e6), (1e-23, 0 * f, 40e-12, -1.0, 100e6), (-1.0, 0 * f, 1e-12, 1.0, 1e8)):
        with pytest.raises(ValueError):
            noise.edge_timing_psd(f, *bad)
