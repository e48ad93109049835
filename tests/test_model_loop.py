"""Loop gain, bandwidth and phase margin against closed forms and the review's figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import LockPoint  # noqa: E402
from model.network import Filter  # noqa: E402

# The first plan's loop (design review R1): C2 2.1 pF and C3 2 pF are the review's; R3 10 kOhm sets the
# naive R3·C3 pole at the review's 8 MHz; C1 42 pF and R1 17 kOhm put the network's true poles at the review's
# 2.16 and 18 MHz; I_cp 133 uA, K_vco 75 MHz/V and N = 26 are the loop gain of the architecture's loop design,
# which with this network gives the review's 50.6 degrees and 1.55 MHz, and 47.3 degrees and 1.99 MHz at x1.35.
FIRST_PLAN = LockPoint(133e-6, 75e6, 26, Filter(c1=42e-12, r1=17e3, c2=2.1e-12, r3=10e3, c3=2e-12))
# revision 3: the filter with the varactors' 0.6 pF
REVISION_3 = LockPoint(133e-6, 75e6, 26, Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12, 0.6e-12))


def second_order(i_cp, k_vco, n, c1, r1):
    """Charge-pump loop with Z = R1 + 1/(s C1): natural frequency, damping, −3 dB bandwidth and phase margin."""
    natural = np.sqrt(i_cp / (2 * np.pi) * (2 * np.pi * k_vco) / (n * c1))
    damping = r1 * c1 * natural / 2
    squared = 1 + 2 * damping ** 2
    bandwidth = natural * np.sqrt(squared + np.sqrt(squared ** 2 + 1)) / (2 * np.pi)
    crossover = natural * np.sqrt(2 * damping ** 2 + np.sqrt(4 * damping ** 4 + 1))
    margin = np.degrees(np.arctan(crossover * r1 * c1))
    return bandwidth, margin, crossover / (2 * np.pi)


def second_order_point(i_cp, k_vco, n=26, c1=100e-12, r1=10e3):
    # C2 and C3 vanish and R3 shorts, leaving R1 in series with C1
    return LockPoint(i_cp, k_vco, n, Filter(c1=c1, r1=r1, c2=1e-21, r3=1e-6, c3=1e-21))


@pytest.mark.parametrize("i_cp, k_vco, c1, r1", [(100e-6, 80e6, 100e-12, 10e3), (60e-6, 40e6, 200e-12, 4e3),
                                                 (200e-6, 120e6, 50e-12, 20e3)])
def test_second_order_closed_form(i_cp, k_vco, c1, r1):
    point = second_order_point(i_cp, k_vco, c1=c1, r1=r1)
    bandwidth, margin, crossover = second_order(i_cp, k_vco, 26, c1, r1)
    assert point.bandwidth() == pytest.approx(bandwidth, rel=1e-4)
    assert point.phase_margin() == pytest.approx(margin, abs=0.01)
    assert point.crossover() == pytest.approx(crossover, rel=1e-4)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_in_gain_moves_bandwidth(factor):
    base = second_order_point(100e-6, 80e6)
    for moved in (second_order_point(100e-6 * factor, 80e6), second_order_point(100e-6, 80e6 * factor)):
        expected = second_order(100e-6, 80e6 * factor, 26, 100e-12, 10e3)[0]
        assert moved.bandwidth() == pytest.approx(expected, rel=1e-4)
        assert moved.bandwidth() / base.bandwidth() == pytest.approx(
            expected / second_order(100e-6, 80e6, 26, 100e-12, 10e3)[0], rel=1e-4)
    # I_cp and K_vco enter as a product, and N divides it
    assert second_order_point(100e-6 * factor, 80e6).bandwidth() == pytest.approx(
        second_order_point(100e-6, 80e6 * factor).bandwidth(), rel=1e-9)
    assert LockPoint(100e-6, 80e6, 26 / factor, base.filter).bandwidth() == pytest.approx(
        second_order_point(100e-6 * factor, 80e6).bandwidth(), rel=1e-9)


def test_first_plan_known_answer():
    assert FIRST_PLAN.phase_margin() == pytest.approx(50.6, abs=0.1)
    assert FIRST_PLAN.bandwidth() == pytest.approx(1.55e6, abs=0.01e6)
    assert FIRST_PLAN.filter.poles_hz() == pytest.approx([2.16e6, 18e6], rel=0.01)
    high = FIRST_PLAN.scaled(1.35)
    assert high.phase_margin() == pytest.approx(47.3, abs=0.1)
    assert high.bandwidth() == pytest.approx(1.99e6, abs=0.01e6)


def test_revision_3_loop_design():
    # the architecture's loop design: 1.03 MHz, 60.3 degrees, 1.3 dB of peaking
    assert REVISION_3.bandwidth() == pytest.approx(1.03e6, abs=0.01e6)
    assert REVISION_3.phase_margin() == pytest.approx(60.3, abs=0.1)
    assert REVISION_3.peaking_db() == pytest.approx(1.3, abs=0.05)


def test_impedance_against_polynomial_form():
    # Z = (1 + s R1 C1) / (s [C2 (1 + s R1 C1)(1 + s R3 C3) + C1 (1 + s R3 C3) + C3 (1 + s R1 C1)])
    network = REVISION_3.filter
    c1, r1, c2, r3, c3 = network.c1, network.r1, network.c2, network.r3, network.c3_total
    s = 2j * np.pi * np.logspace(4, 8, 9)
    shunt = c2 * (1 + s * r1 * c1) * (1 + s * r3 * c3) + c1 * (1 + s * r3 * c3) + c3 * (1 + s * r1 * c1)
    assert network.impedance(s) == pytest.approx((1 + s * r1 * c1) / (s * shunt), rel=1e-12)


def test_varactor_load_matters():
    # without the varactors' 0.6 pF the margin is higher: the load must not be dropped
    bare = LockPoint(133e-6, 75e6, 26, Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12))
    assert bare.phase_margin() > REVISION_3.phase_margin() + 0.5


def test_rejects_bad_values():
    with pytest.raises(ValueError):
        LockPoint(0.0, 75e6, 26, REVISION_3.filter)
    with pytest.raises(ValueError):
        LockPoint(133e-6, float("nan"), 26, REVISION_3.filter)
    with pytest.raises(ValueError):
        Filter(120e-12, -11e3, 3e-12, 15e3, 1.5e-12)
