"""Divider measurement on synthetic div-bench records with known answers."""

import numpy as np
import pytest

from scripts import load

measure = load("div_measure", "benches/div/measure.py")

T = 380e-12
VDD = 1.8
RELEASE = 12e-9
STEP = 10e-12
EDGE = 30e-12
PHASE_DELAY = 40e-12
# the div bench's pattern: every modulus, and 22 <-> 30, 23 <-> 29 both ways
PATTERN = [26, 22, 30, 22, 29, 23, 29, 24, 25, 27, 28, 30, 26]


def codes(ratio):
    p = -(-ratio // 4)
    return p - 1, 4 * p - ratio


def ramp(time, edges, levels, start):
    """A logic signal with linear edges of EDGE: levels[i] from edges[i] on."""
    signal = np.full_like(time, start * VDD)
    level = start
    for when, new in zip(edges, levels):
        if new != level:
            signal = np.where(time >= when, np.clip((time - when) / EDGE, 0, 1) * (new - level) * VDD
                              + level * VDD, signal)
            level = new
    return signal


def record(ratios=PATTERN, shifts=None, switches=((60e-9, 0.5),), code_ratios=None, first=22.3e-9,
           delays=(PHASE_DELAY,) * 4, highs=(2.0,) * 4):
    """A div-bench record: the tank, fb edges ratios[j] cycles apart (fb edge j moved by shifts[j]
    VCO periods), the codes of code_ratios (default ratios) changing 0.6 ns after each fb edge,
    select switches (time, slack in T[, deselect slack in T]) from sel0 to sel3, and each phase's
    delay after its D1 edge and high time in T."""
    code_ratios = list(ratios if code_ratios is None else code_ratios)
    edges = [first]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * T)
    edges = np.array(edges)
    if shifts:
        for index, shift in shifts.items():
            edges[index] += shift * T
    stop = edges[-1] + 6 * T
    time = np.arange(0, stop, STEP)
    wave = {"time": time, "tank": 0.5 * np.sin(2 * np.pi * time / T)}

    # fb: high for 4 T after each edge
    fb_levels, fb_times = [], []
    for edge in edges:
        fb_times += [edge, edge + 4 * T]
        fb_levels += [1, 0]
    wave["fb"] = ramp(time, fb_times, fb_levels, 0)

    # codes: the first period's in reset, the next one's 0.6 ns after each edge
    values = [codes(ratio) for ratio in code_ratios] + [codes(26)]
    change = [edge + 0.6e-9 for edge in edges[:len(values) - 1]]
    for bit in range(3):
        wave[f"p{bit}"] = ramp(time, change, [(p >> bit) & 1 for p, _ in values[1:]], (values[0][0] >> bit) & 1)
    for bit in range(2):
        wave[f"s{bit}"] = ramp(time, change, [(s >> bit) & 1 for _, s in values[1:]], (values[0][1] >> bit) & 1)

    # D1 edges on the tank's, phases one T apart and high 2 T
    d1_rises = np.arange(0, stop, 2 * T)
    wave["d1"] = ramp(time, sorted(list(d1_rises) + list(d1_rises + T)), [1, 0] * len(d1_rises), 0)
    wave["d1b"] = ramp(time, sorted(list(d1_rises + T) + list(d1_rises + 2 * T)), [1, 0] * len(d1_rises), 0)
    for k in range(4):
        rises = np.arange(k * T, stop, 4 * T) + delays[k]
        wave[f"ph{k}"] = ramp(time, sorted(list(rises) + list(rises + highs[k] * T)), [1, 0] * len(rises), 0)

    # selects: each switch sets sel3 the given slack ahead of a ph3 rise, and clears sel0 its deselect
    # slack ahead of the ph0 rise T later
    sel0_times, sel0_levels, sel3_times, sel3_levels = [], [], [], []
    ph3_rises = np.arange(3 * T, stop, 4 * T) + delays[3]
    for switch in switches:
        when, slack = switch[:2]
        deselect = switch[2] if len(switch) > 2 else slack
        rise = ph3_rises[ph3_rises > when][0]
        sel3_times += [rise - slack * T, rise + 2 * T]
        sel3_levels += [1, 0]
        sel0_times += [rise + T + delays[0] - delays[3] - deselect * T, rise + 2 * T]
        sel0_levels += [0, 1]
    wave["sel0"] = ramp(time, sel0_times, sel0_levels, 1)
    wave["sel3"] = ramp(time, sel3_times, sel3_levels, 0)
    wave["sel1"] = np.zeros_like(time)
    wave["sel2"] = np.zeros_like(time)
    return wave


def write(path, wave, columns=measure.COLUMNS):
    table = np.column_stack([wave[name] for name in columns])
    header = " ".join(columns)
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")


def figures(wave):
    return measure.judge(wave, VDD, RELEASE)


# ---------------------------------------------------------------- known answers

def test_every_period_right():
    result = figures(record())
    assert result["ratio_errors"] == 0
    assert result["periods"] == len(PATTERN)
    assert result["moduli"] == 9
    assert result["period_deviation_t"] < 0.01
    assert result["vco_ghz"] == pytest.approx(1e-9 / T, rel=1e-3)


def test_window_slack_known():
    result = figures(record(switches=((60e-9, 0.42),)))
    assert result["window_slack_t"] == pytest.approx(0.42, abs=0.01)
    # sel0 clears one T after sel3 is set, so its next rise comes 2 T - 0.42 T... after ph0's
    assert result["deselect_slack_t"] > 0


@pytest.mark.parametrize("order", [(0.6, 0.25), (0.25, 0.6)])
def test_window_slack_takes_the_worst(order):
    result = figures(record(switches=((50e-9, order[0]), (90e-9, order[1]))))
    assert result["window_slack_t"] == pytest.approx(0.25, abs=0.01)


def test_prescaler_timing_known():
    result = figures(record())
    assert result["phase_delay_min_ps"] == pytest.approx(PHASE_DELAY * 1e12, abs=2)
    assert result["phase_delay_max_ps"] == pytest.approx(PHASE_DELAY * 1e12, abs=2)
    assert result["phase_high_min_t"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("order", [(0.5, 0.2), (0.2, 0.5)])
def test_deselect_slack_takes_the_worst(order):
    result = figures(record(switches=((50e-9, 0.6, order[0]), (90e-9, 0.6, order[1]))))
    assert result["deselect_slack_t"] == pytest.approx(0.2, abs=0.01)
    assert result["window_slack_t"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("order", [(30e-12, 70e-12), (70e-12, 30e-12)])
def test_phase_delay_min_and_max(order):
    delays = (PHASE_DELAY, order[0], PHASE_DELAY, order[1])
    result = figures(record(delays=delays))
    assert result["phase_delay_min_ps"] == pytest.approx(30, abs=2)
    assert result["phase_delay_max_ps"] == pytest.approx(70, abs=2)


@pytest.mark.parametrize("order", [(1.8, 2.2), (2.2, 1.8)])
def test_phase_high_min_and_max(order):
    result = figures(record(highs=(2.0, order[0], 2.0, order[1])))
    assert result["phase_high_min_t"] == pytest.approx(1.8, abs=0.02)
    assert result["phase_high_max_t"] == pytest.approx(2.2, abs=0.02)


@pytest.mark.parametrize("order", [(0.04, -0.07), (-0.07, 0.04)])
def test_period_deviation_takes_the_largest(order):
    result = figures(record(shifts={3: order[0], 8: order[1]}))
    assert result["period_deviation_t"] == pytest.approx(0.07, abs=0.005)
    assert result["ratio_errors"] == 0


def test_prescaler_timing_skips_the_start():
    # a late ph1 edge while D2 leaves reset, before the first fb edge, is not the prescaler's timing
    wave = record()
    start = (wave["time"] > 12.55e-9) & (wave["time"] < 12.7e-9)
    wave["ph1"] = np.where(start, 0.0, wave["ph1"])
    result = figures(wave)
    assert result["phase_delay_max_ps"] == pytest.approx(PHASE_DELAY * 1e12, abs=2)


# ---------------------------------------------------------------- wrong periods

@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_one_edge_off_by_a_cycle_spoils_two_periods(shift):
    # long then short, and short then long
    result = figures(record(shifts={5: shift}))
    assert result["ratio_errors"] == 2
    assert result["period_deviation_t"] == pytest.approx(1.0, abs=0.01)


def test_last_period_long():
    result = figures(record(shifts={len(PATTERN): 1.0}))
    assert result["ratio_errors"] == 1


def test_half_cycle_retiming_error_counts():
    result = figures(record(shifts={7: 0.5}))
    assert result["ratio_errors"] == 2


def test_small_skew_passes():
    result = figures(record(shifts={7: 0.03}))
    assert result["ratio_errors"] == 0


def test_codes_judge_the_period_they_start():
    # the divider counted the previous period's ratio every time: one period late
    late = [PATTERN[0]] + PATTERN[:-1]
    result = figures(record(ratios=late, code_ratios=PATTERN))
    assert result["ratio_errors"] == sum(1 for a, b in zip(late, PATTERN) if a != b)


def test_counted_ratio_plus_two():
    wrong = [ratio + 2 if ratio < 29 else ratio for ratio in PATTERN]
    result = figures(record(ratios=wrong, code_ratios=PATTERN))
    assert result["ratio_errors"] == sum(1 for ratio in PATTERN if ratio < 29)


# ---------------------------------------------------------------- inputs that must fail

def test_file_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, record())
    assert measure.judge(measure.read_wave(path), VDD, RELEASE)["ratio_errors"] == 0


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main([str(tmp_path / "none.txt"), "--vdd", "1.8", "--release", "12e-9"]) == 1
    assert "ratio_errors" not in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, record(), columns=[name for name in measure.COLUMNS if name != "sel2"])
    with pytest.raises(measure.MeasureError, match="sel2"):
        measure.read_wave(path)


def test_garbled_row_fails(tmp_path, capsys):
    path = tmp_path / "wave.txt"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main([str(path), "--vdd", "1.8", "--release", "12e-9"]) == 1
    assert capsys.readouterr().out == ""


def test_code_mid_rail_at_an_edge_fails():
    wave = record()
    wave["s1"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(measure.MeasureError, match="s1"):
        figures(wave)


def test_too_few_edges_fails():
    wave = record()
    wave["fb"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="fb edges"):
        figures(wave)


def test_dead_oscillator_fails():
    wave = record()
    wave["tank"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="oscillator"):
        figures(wave)


def test_missing_modulus_fails():
    pattern = [ratio if ratio != 27 else 28 for ratio in PATTERN]
    with pytest.raises(measure.MeasureError, match="moduli"):
        figures(record(ratios=pattern))


def test_missing_step_fails():
    pattern = [26, 22, 30, 22, 29, 23, 24, 25, 27, 28, 29, 30, 26]
    with pytest.raises(measure.MeasureError, match="steps"):
        figures(record(ratios=pattern))


def test_no_switch_fails():
    with pytest.raises(measure.MeasureError, match="switch"):
        figures(record(switches=()))
