"""Prescaler bench measurement on synthetic records with known answers."""

import numpy as np
import pytest

from scripts import load

measure = load("prescaler_measure", "benches/prescaler/measure.py")

VDD = 1.8
STEP = 10e-12
EDGE = 30e-12
RELEASE = 3.4e-9
MC_RISE = 7.0e-9
OUT_DELAY = 0.3  # out's rise after an input cycle starts, in cycles
STEP_RUN, LOW_RUN, HIGH_RUN = measure.RUNS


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


def record(run=STEP_RUN, periods=None, count=24, shifts=None, highs=None, stop=None, mc_rise=MC_RISE):
    """A run's record: the input at the run's frequency, hold falling at RELEASE, mc rising at mc_rise
    in a stepping run, and out rising after whole input cycles. Before mc rises out divides by 4;
    from the first rise after it, by periods (default the run's modulus, count of them). Out edge j
    moves by shifts[j] cycles, and is high for highs[j] cycles (default half the period before)."""
    _, frequency, steps, modulus = run
    cycle = 1 / frequency
    periods = list(periods if periods is not None else [modulus] * count)
    rises = [np.ceil(RELEASE / cycle) + 5]
    if steps:
        while rises[-1] * cycle < mc_rise:
            rises.append(rises[-1] + 4)
    for length in periods:
        rises.append(rises[-1] + length)
    rises = np.array(rises) + OUT_DELAY
    widths = [2.0] + [min(2.0, length / 2) for length in np.diff(rises)]
    for index, shift in (shifts or {}).items():
        rises[index] += shift
    for index, width in (highs or {}).items():
        widths[index] = width

    end = stop if stop is not None else (rises[-1] + 2.5) * cycle
    time = np.arange(0, end, STEP)
    wave = {"time": time, "tank": 0.5 * np.sin(2 * np.pi * time * frequency)}
    edges, levels = [], []
    for rise, width in zip(rises, widths):
        edges += [rise * cycle, (rise + width) * cycle]
        levels += [1, 0]
    wave["out"] = ramp(time, edges, levels, 0)
    wave["hold"] = ramp(time, [RELEASE], [0], 1)
    wave["mc"] = ramp(time, [mc_rise], [1], 0) if steps else np.zeros_like(time)
    return wave


def judge(wave, run=STEP_RUN):
    _, frequency, steps, modulus = run
    return measure.judge(wave, VDD, frequency, steps, modulus)


def write(path, wave, columns=measure.COLUMNS):
    table = np.column_stack([wave[name] for name in columns])
    np.savetxt(path, table, header=" ".join(columns), comments="", fmt="%.9e")


def folder_of(tmp_path, waves=None):
    for run in measure.RUNS:
        write(tmp_path / run[0], (waves or {}).get(run[0], record(run)))
    return tmp_path


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("run", measure.RUNS, ids=lambda run: run[0])
def test_every_period_right(run):
    result = judge(record(run), run)
    assert result["count_errors"] == 0
    assert result["periods"] == 24
    assert result["input_ghz"] == pytest.approx(run[1] / 1e9, rel=1e-3)


def test_divide_by_four_in_the_step_run_is_wrong_every_period():
    result = judge(record(STEP_RUN, periods=[4] * 24))
    assert result["count_errors"] == 24


def test_divide_by_eight_is_wrong_every_period():
    result = judge(record(LOW_RUN, periods=[8] * 22), LOW_RUN)
    assert result["count_errors"] == 22


def test_periods_before_mc_are_not_judged():
    # the run divides by 4 until mc rises, and by 3 from the next output period
    result = judge(record(STEP_RUN))
    assert result["count_errors"] == 0
    assert result["periods"] == 24


def test_first_period_after_mc_is_judged():
    result = judge(record(STEP_RUN, periods=[4] + [3] * 23))
    assert result["count_errors"] == 1


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_one_edge_off_by_a_cycle_spoils_two_periods(shift):
    wave = record(LOW_RUN)
    late = record(LOW_RUN, shifts={12: shift})
    assert judge(wave, LOW_RUN)["count_errors"] == 0
    assert judge(late, LOW_RUN)["count_errors"] == 2


def test_swallowed_pulse_is_one_wrong_period():
    result = judge(record(HIGH_RUN, periods=[4] * 10 + [8] + [4] * 12), HIGH_RUN)
    assert result["count_errors"] == 1


def test_extra_pulse_is_two_wrong_periods():
    result = judge(record(HIGH_RUN, periods=[4] * 10 + [2, 2] + [4] * 12), HIGH_RUN)
    assert result["count_errors"] == 2


def test_small_skew_passes():
    result = judge(record(HIGH_RUN, shifts={9: 0.15, 15: -0.2}), HIGH_RUN)
    assert result["count_errors"] == 0


@pytest.mark.parametrize("shift", [0.5, -0.3])
def test_edge_off_the_input_grid_spoils_two_periods(shift):
    # a first rise half a cycle early, as D2's release gave at fast, and a smaller shift
    result = judge(record(LOW_RUN, shifts={0: -shift, 12: shift}), LOW_RUN)
    assert result["count_errors"] == 3


def test_counts_on_the_rising_edge():
    # high times of 1, 2 and 1.5 cycles: the falls move, the rises keep a period of 3
    result = judge(record(STEP_RUN, highs={14: 1.0, 15: 2.0, 16: 1.5}))
    assert result["count_errors"] == 0


def test_a_late_rise_with_a_regular_fall_is_wrong():
    # edge 14 rises a cycle late and stays high one cycle less, so its fall keeps its place
    result = judge(record(STEP_RUN, shifts={14: 1.0}, highs={14: 0.5}))
    assert result["count_errors"] == 2


def test_output_that_stops_loses_a_period():
    wave = record(LOW_RUN, count=30)
    cycle = 1 / LOW_RUN[1]
    stopped = wave["time"] > wave["time"][-1] - 20 * cycle
    wave["out"] = np.where(stopped, 0.0, wave["out"])
    result = judge(wave, LOW_RUN)
    assert result["count_errors"] == 1
    assert 20 <= result["periods"] < 30


def test_tail_shorter_than_a_period_is_not_an_error():
    result = judge(record(LOW_RUN), LOW_RUN)
    assert result["count_errors"] == 0


def test_errors_of_the_three_runs_add_up(tmp_path, capsys):
    waves = {STEP_RUN[0]: record(STEP_RUN, periods=[3] * 10 + [4] + [3] * 13),
             HIGH_RUN[0]: record(HIGH_RUN, periods=[4] * 10 + [2, 2] + [4] * 12)}
    assert measure.main([str(folder_of(tmp_path, waves)), "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out.strip() == "count_errors = 3"


def test_table_lists_every_period(tmp_path):
    table = tmp_path / "periods.txt"
    assert measure.main([str(folder_of(tmp_path)), "--vdd", "1.8", "--table", str(table)]) == 0
    lines = table.read_text().splitlines()
    assert len(lines) == 1 + 3 * 24
    assert lines[1].split()[2] == "3"


# ---------------------------------------------------------------- records that can't be judged

def quiet_sample(wave, level):
    """A sample in the middle of the record with out at a rail for five samples either side."""
    settled = np.abs(wave["out"] - level) < 0.01
    index = len(settled) // 2
    while not settled[index - 5:index + 6].all():
        index += 1
    return index


def test_runt_fails():
    wave = record(LOW_RUN)
    index = quiet_sample(wave, 0.0)
    wave["out"][index - 1:index + 2] = 0.5 * VDD + 0.1
    with pytest.raises(measure.MeasureError, match="middle band"):
        judge(wave, LOW_RUN)


def test_dip_that_does_not_cross_mid_supply_fails():
    wave = record(LOW_RUN)
    index = quiet_sample(wave, VDD)
    wave["out"][index - 1:index + 2] = 0.6 * VDD
    with pytest.raises(measure.MeasureError, match="middle band"):
        judge(wave, LOW_RUN)


def test_ringing_edge_fails():
    wave = record(LOW_RUN)
    rising = np.nonzero((wave["out"][:-1] < 0.5 * VDD) & (wave["out"][1:] >= 0.5 * VDD))[0]
    index = rising[len(rising) // 2]
    wave["out"][index + 1:index + 5] = np.array([0.55, 0.45, 0.55, 1.0]) * VDD
    with pytest.raises(measure.MeasureError, match="crosses mid-supply 3 times"):
        judge(wave, LOW_RUN)


def test_too_few_periods_fails():
    with pytest.raises(measure.MeasureError, match="at least 20"):
        judge(record(HIGH_RUN, count=19), HIGH_RUN)


def test_dead_input_fails():
    wave = record(LOW_RUN)
    wave["tank"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="input does not run"):
        judge(wave, LOW_RUN)


def test_wrong_input_frequency_fails():
    # the low run's record judged as the high run's
    with pytest.raises(measure.MeasureError, match="GHz"):
        judge(record(LOW_RUN), (HIGH_RUN[0], HIGH_RUN[1], False, 4))


def test_no_output_fails():
    wave = record(LOW_RUN)
    wave["out"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="output edges"):
        judge(wave, LOW_RUN)


def test_hold_that_never_falls_fails():
    wave = record(LOW_RUN)
    wave["hold"] = np.full_like(wave["time"], VDD)
    with pytest.raises(measure.MeasureError, match="hold"):
        judge(wave, LOW_RUN)


def test_mc_high_at_release_fails():
    with pytest.raises(measure.MeasureError, match="mc"):
        judge(record(STEP_RUN, mc_rise=RELEASE - 0.2e-9))


def test_mc_right_after_release_fails():
    with pytest.raises(measure.MeasureError, match="after hold falls"):
        judge(record(STEP_RUN, mc_rise=RELEASE + 0.2e-9))


def test_mc_in_a_run_without_steps_fails():
    wave = record(LOW_RUN)
    wave["mc"] = np.full_like(wave["time"], VDD)
    with pytest.raises(measure.MeasureError, match="mc"):
        judge(wave, LOW_RUN)


def test_missing_file_fails(tmp_path, capsys):
    folder = folder_of(tmp_path)
    (folder / HIGH_RUN[0]).unlink()
    assert measure.main([str(folder), "--vdd", "1.8"]) == 1
    assert "count_errors" not in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, record(), columns=[name for name in measure.COLUMNS if name != "mc"])
    with pytest.raises(measure.MeasureError, match="mc"):
        measure.read_wave(path)


def test_garbled_row_fails(tmp_path, capsys):
    folder = folder_of(tmp_path)
    path = folder / LOW_RUN[0]
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main([str(folder), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_file_fails(tmp_path, capsys):
    folder = folder_of(tmp_path)
    path = folder / STEP_RUN[0]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
    assert measure.main([str(folder), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""
