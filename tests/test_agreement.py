"""Model agreement on a phase step: known answers, a factor of 2 in bandwidth, and inputs that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))

import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

TREF = 10e-9
PERIODS = 300


def second_order(bandwidth_hz, damping=0.6, step=1e-9, offset=1.2e-9, periods=PERIODS):
    """Corrected error of a second-order loop after a phase step, sampled once a reference period."""
    t = np.arange(periods) * TREF
    wn = 2 * np.pi * bandwidth_hz
    wd = wn * np.sqrt(1 - damping**2)
    return offset + step * np.exp(-damping * wn * t) * (np.cos(wd * t) - damping / np.sqrt(1 - damping**2)
                                                        * np.sin(wd * t))


def test_identical_responses_agree_exactly():
    response = second_order(0.7e6)
    assert agreement.step_error_pct(response, response) == pytest.approx(0.0, abs=1e-9)


def test_offsets_drop_out():
    response = second_order(0.7e6)
    assert agreement.step_error_pct(response, response + 3e-10) == pytest.approx(0.0, abs=1e-9)


def test_known_answer_for_a_scaled_response():
    # the model's response 10% larger everywhere differs by 10% of the transistor run's
    response = second_order(0.7e6)
    settled = response - np.mean(response[-50:])
    assert agreement.step_error_pct(response, 1.1 * settled) == pytest.approx(10.0, rel=1e-6)
    assert agreement.step_error_pct(response, 0.5 * settled) == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_bandwidth_fails_the_row(factor):
    error = agreement.step_error_pct(second_order(0.7e6), second_order(0.7e6 * factor))
    assert error > 20.0


def test_small_bandwidth_error_passes_the_row():
    assert agreement.step_error_pct(second_order(0.7e6), second_order(0.7e6 * 1.05)) < 20.0


@pytest.mark.parametrize("first, second", [(0.7e6, 1.4e6), (1.4e6, 0.7e6)])
def test_either_order_is_judged_against_the_first(first, second):
    # the figure is normalised by the transistor run, so it is not symmetric, but both orders fail
    assert agreement.step_error_pct(second_order(first), second_order(second)) > 20.0


@pytest.mark.parametrize("model", [np.zeros(PERIODS - 1), np.zeros(PERIODS + 1), np.full(PERIODS, np.nan)])
def test_mismatched_or_garbled_model_fails(model):
    with pytest.raises(MeasureError):
        agreement.step_error_pct(second_order(0.7e6), model)


def test_no_step_fails():
    flat = np.full(PERIODS, 1.2e-9)
    with pytest.raises(MeasureError):
        agreement.step_error_pct(flat, flat)


def test_too_short_fails():
    response = second_order(0.7e6, periods=60)
    with pytest.raises(MeasureError):
        agreement.step_error_pct(response, response)


def test_record_writes_both_responses_about_their_settled_values(tmp_path):
    time = np.arange(PERIODS) * TREF
    transistor, model = second_order(0.7e6), second_order(0.8e6) + 5e-10
    agreement.record(time, transistor, model, tmp_path / "step.txt", tmp_path / "step.png")
    table = np.loadtxt(tmp_path / "step.txt")
    assert table.shape == (PERIODS, 3)
    assert np.allclose(table[:, 1], transistor - transistor[-50:].mean(), atol=1e-18)
    assert np.allclose(table[:, 2], model - model[-50:].mean(), atol=1e-18)
    assert (tmp_path / "step.png").stat().st_size > 1000
