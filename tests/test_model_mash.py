"""The model's MASH against the RTL under Icarus and the textbook modulator of test_mash.py, and its noise shape."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model.mash import Mash111  # noqa: E402
from test_mash import FRAC_035, LATENCY, mash_reference, run_testbench  # noqa: E402

F_REF = 100e6


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("model_mash")


@pytest.mark.parametrize("frac, n_int, dither", [(FRAC_035, 0, 0), (FRAC_035, 1, 1), (1, 0, 1),
                                                 ((1 << 20) - 1, 1, 1), (1 << 19, 1, 0)])
def test_equals_rtl(build, frac, n_int, dither):
    _, _, cycles = run_testbench(build, frac, n_int=n_int, dither=dither, cycles=3000)
    model = Mash111(frac, n_int=n_int, dither=bool(dither))
    assert [model.clock() for _ in cycles] == [(y, p_m1, s) for y, p_m1, s in cycles]


def test_equals_textbook_after_latency():
    model = Mash111(FRAC_035, n_int=0, dither=True)
    assert list(model.sequence(5000)) == [0] * LATENCY + mash_reference(FRAC_035, 5000 - LATENCY, dither=1)


def test_ratio_follows_codes():
    model = Mash111(FRAC_035, n_int=1, dither=True)
    for _ in range(200):
        y, _, _ = model.clock()
        assert model.ratio == 26 + y


def test_rejects_bad_settings():
    for settings in [dict(frac=1 << 20), dict(frac=-1), dict(frac=5, n_int=2), dict(frac=5, seed=1 << 23)]:
        with pytest.raises(ValueError):
            Mash111(**settings)


def shaped(f, order):
    """One-sided PSD of y − frac for a white last-stage error of variance 1/12, cycles²/Hz."""
    return 2 / 12 / F_REF * (2 * np.sin(np.pi * f / F_REF)) ** (2 * order)


def test_noise_has_the_third_order_shape():
    frac = FRAC_035
    error = Mash111(frac, dither=True).sequence(1 << 17)[LATENCY:] - frac / (1 << 20)
    f, density = signal.welch(error, fs=F_REF, nperseg=4096, detrend=False)
    band = (f > 2e6) & (f < 45e6)
    ratio_db = 10 * np.log10(density[band] / shaped(f[band], 3))
    assert abs(np.mean(ratio_db)) < 0.5
    # each octave between 2 and 8 MHz rises by 18 dB as (2 sin πf/f_ref)^6 does
    for low in (2e6, 4e6):
        rise = 10 * np.log10(np.interp(2 * low, f, density) / np.interp(low, f, density))
        assert rise == pytest.approx(10 * np.log10(shaped(2 * low, 3) / shaped(low, 3)), abs=1.5)
    # a second-order shape is far off below 10 MHz, where (2 sin πf/f_ref)² is under 0.1
    low = (f > 1e6) & (f < 10e6)
    assert abs(np.mean(10 * np.log10(density[low] / shaped(f[low], 3)))) < 0.5
    assert np.mean(10 * np.log10(density[low] / shaped(f[low], 2))) < -10
