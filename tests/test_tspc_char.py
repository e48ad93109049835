"""Tests of the TSPC flip-flop characterisation: log parsing, clock-to-Q and the setup threshold."""

import pytest

from scripts import load

tspc = load("tspc", "benches/char/tspc.py")


def curve(offsets_ps, settled_ps, knee_ps):
    """Clock-to-Q that grows as 1/(offset - knee) near the knee, as a latch running out of time does."""
    delays = []
    for offset in offsets_ps:
        if offset <= knee_ps:
            delays.append(None)
        else:
            delays.append((settled_ps + 100.0 / (offset - knee_ps)) * 1e-12)
    return [x * 1e-12 for x in offsets_ps], delays


# the setup threshold

def test_threshold_finds_the_knee():
    # 10% of a 100 ps delay is 10 ps: 100/(x - 20) = 10 at x = 30 ps
    offsets, delays = curve(range(0, 301, 1), 100.0, 20.0)
    assert tspc.threshold(offsets, delays) == pytest.approx(30e-12, abs=1.5e-12)


def test_threshold_tracks_the_margin():
    offsets, delays = curve(range(0, 301, 1), 100.0, 20.0)
    # 20%: 100/(x - 20) = 20 at x = 25 ps
    assert tspc.threshold(offsets, delays, margin=0.2) == pytest.approx(25e-12, abs=1.5e-12)


def test_threshold_scales_with_the_delay():
    # a settled delay twice as long allows twice the stretch: 100/(x - 20) = 20 at x = 25 ps
    offsets, delays = curve(range(0, 301, 1), 200.0, 20.0)
    assert tspc.threshold(offsets, delays) == pytest.approx(25e-12, abs=1.5e-12)


def test_threshold_ignores_order():
    offsets, delays = curve(range(0, 301, 1), 100.0, 20.0)
    assert tspc.threshold(offsets[::-1], delays[::-1]) == tspc.threshold(offsets, delays)


def test_threshold_stops_at_a_failed_capture():
    offsets = [x * 1e-12 for x in [0, 10, 20, 30, 40]]
    delays = [100e-12, None, 100e-12, 100e-12, 100e-12]
    assert tspc.threshold(offsets, delays) == pytest.approx(20e-12)


def test_threshold_without_a_settled_delay_fails():
    with pytest.raises(ValueError):
        tspc.threshold([0.0, 1e-11], [1e-10, None])


def test_threshold_of_nothing_fails():
    with pytest.raises(ValueError):
        tspc.threshold([], [])
    with pytest.raises(ValueError):
        tspc.threshold([0.0, 1e-11], [1e-10])


# clock-to-Q from the rows

def test_clock_to_q_keeps_the_edge_order():
    rows = [[0.0, 5.06e-9, 5.14e-9, 5.0e-9, 1.0]]
    assert tspc.clock_to_q(rows, rising=True) == [pytest.approx(80e-12)]
    # q settled high where a fall was expected: not captured
    assert tspc.clock_to_q(rows, rising=False) == [None]


def test_clock_to_q_rejects_q_before_the_clock():
    rows = [[0.0, 5.06e-9, 4.9e-9, 5.0e-9, 0.0]]
    assert tspc.clock_to_q(rows, rising=False) == [None]


# the log

def test_parse_rows_reads_values():
    log = "Circuit: TSPC\nrow 25p 5.06e-09 5.14e-09 5.03e-09 0.99\nrow 30p 5.06e-09 5.13e-09 5.02e-09 1.0\n"
    rows = tspc.parse_rows(log)
    assert rows[0][0] == pytest.approx(25e-12)
    assert rows[1][2] == pytest.approx(5.13e-9)


def test_parse_rows_rejects_a_garbled_row():
    with pytest.raises(ValueError):
        tspc.parse_rows("row 25p 5.06e-09 5.14e-09\n")
    with pytest.raises(ValueError):
        tspc.parse_rows("row 25p 5.06e-09 nan 5.03e-09 1.0\n")


def test_parse_rows_rejects_an_empty_log():
    with pytest.raises(ValueError):
        tspc.parse_rows("Circuit: TSPC\nError: no such vector\n")


# the worst figure

def test_worst_takes_the_larger_in_either_order():
    assert tspc.worst(49.4, 105.4) == 105.4
    assert tspc.worst(105.4, 49.4) == 105.4


def test_worst_of_a_missing_value_fails():
    with pytest.raises(ValueError):
        tspc.worst(49.4, None)
    with pytest.raises(ValueError):
        tspc.worst()
