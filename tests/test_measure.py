"""Lock measurement on synthetic closed-loop records with known answers."""
import subprocess
import sys

import numpy as np
import pytest

from scripts import ROOT, load

SCRIPT = ROOT / "benches" / "loop" / "measure.py"
measure = load("loop_measure", "benches/loop/measure.py")

# loop parameters
FREF = 100e6
TREF = 1.0 / FREF
NINT = 26
FRAC = 0.35
NDIV = NINT + FRAC
TVCO = TREF / NDIV
VDD = 1.8
PERIODS = 160
FIRST_REF = 5e-9
OFFSET = 1.2e-9
STEP = 1.0e-9
SETTLE = 10.0  # reference periods
IDD = 10e-3
VMID = 0.85


# ---------------------------------------------------------------- synthetic record

def mash111(count, numerator=35, modulus=100):
    """Bit-true MASH 1-1-1: y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, y in -3..+4."""
    acc1 = acc2 = acc3 = 0
    c2_last = c3_last = c3_before = 0
    out = []
    for _ in range(count):
        acc1 += numerator
        c1, acc1 = divmod(acc1, modulus)
        acc2 += acc1
        c2, acc2 = divmod(acc2, modulus)
        acc3 += acc2
        c3, acc3 = divmod(acc3, modulus)
        out.append(c1 + c2 - c2_last + c3 - 2 * c3_last + c3_before)
        c2_last, c3_before, c3_last = c2, c3_last, c3
    return np.array(out)


def settling(phase_step=STEP, offset=OFFSET, tau=SETTLE, count=PERIODS):
    """Oscillator phase error at each fb edge; edge 1 is the first corrected one."""
    k = np.arange(count)
    return offset + phase_step * np.exp(-np.maximum(k - 1, 0) / tau)


def trapezoid(time, rising, high, rise=60e-12):
    """Square wave with linear edges crossing vdd/2 at the given rising edges."""
    edges = np.concatenate((rising, rising + high))
    sense = np.concatenate((np.ones(len(rising)), -np.ones(len(rising))))
    order = np.argsort(edges)
    edges, sense = edges[order], sense[order]
    before = np.concatenate(([0.0], np.cumsum(sense)[:-1]))
    position = np.searchsorted(edges, time)
    lower = np.clip(position - 1, 0, len(edges) - 1)
    upper = np.clip(position, 0, len(edges) - 1)
    nearest = np.where(np.abs(time - edges[lower]) <= np.abs(time - edges[upper]), lower, upper)
    ramp = np.clip((time - edges[nearest]) / rise + 0.5, 0.0, 1.0)
    level = before[nearest] + sense[nearest] * ramp
    return VDD * level


def record(phase, vctrl=None, first_period=NINT, y=None, seed=7):
    """Wave columns and modulator log of a loop whose oscillator phase error is `phase`."""
    count = len(phase)
    y = mash111(count) if y is None else y
    ref = FIRST_REF + TREF * np.arange(count)
    # period ending at edge k >= 2 is N_int + y[k - 2]; period 0->1 is the counter's preset
    pattern = np.concatenate(([0.0, 0.0], TVCO * np.cumsum(NINT + y[:count - 2] - NDIV)))
    fb = ref + phase + pattern
    fb[0] = fb[1] - first_period * TVCO
    end = ref[-1] + 0.5 * TREF
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 20e-12, size=int(end / 10e-12) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= end]
    if vctrl is None:
        vctrl = lambda t: VMID + 0.03 * np.exp(-t / (SETTLE * TREF))  # noqa: E731
    wave = {
        "time": time,
        "v(ref)": trapezoid(time, ref, 0.5 * TREF),
        "v(fb)": trapezoid(time, fb, 0.25 * TREF),
        "v(vctrl)": vctrl(time),
        "i(vdd)": -IDD * (1.0 + 0.05 * np.sin(2 * np.pi * time / TREF)),
    }
    p = np.ceil((NINT + y) / 4).astype(int)
    log = measure.ModulatorLog(time=fb.copy(), y=y.copy(), p_m1=p - 1, s=4 * p - (NINT + y))
    return wave, log, ref, fb


def run(phase, **options):
    wave, log, _, _ = record(phase, **{k: v for k, v in options.items() if k in ("vctrl", "y")})
    keep = {k: v for k, v in options.items() if k in ("window", "latency")}
    return measure.measure(wave, log, NINT, FRAC, FREF, VDD, **keep)


def write_record(folder, wave, log, drop=None):
    columns = list(measure.WAVE_COLUMNS)
    if drop:
        columns.remove(drop)
    wave_path = folder / "loop.txt"
    table = np.column_stack([wave[name] for name in columns])
    np.savetxt(wave_path, table, fmt="%.8e", header=" ".join(columns), comments=" ")
    log_path = folder / "mash.log"
    with open(log_path, "w") as handle:
        handle.write("# fb_time_ns y p_m1 s\n")
        for t, y, p, s in zip(log.time, log.y, log.p_m1, log.s):
            handle.write(f"{t * 1e9:.6f} {y} {p} {s}\n")
    return wave_path, log_path


def command(wave_path, log_path, *extra):
    arguments = [sys.executable, str(SCRIPT), "--wave", str(wave_path), "--mash", str(log_path),
                 "--nint", str(NINT), "--frac", str(FRAC), "--fref", str(FREF), "--vdd", str(VDD),
                 *extra]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=120)


def parse(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# ---------------------------------------------------------------- pieces

def test_modulator_pattern_is_in_range_with_mean_frac():
    y = mash111(2000)
    assert -3 <= y.min() <= -2 and 3 <= y.max() <= 4
    assert abs(y.mean() - FRAC) < 2e-3


def test_rising_edges_known_times_on_uneven_grid():
    rising = np.array([1.0e-9, 3.3e-9, 7.77e-9])
    rng = np.random.default_rng(1)
    time = np.cumsum(rng.uniform(1e-12, 25e-12, size=800))
    value = trapezoid(time, rising, 0.7e-9)
    edges = measure.rising_edges(time, value, 0.9, 0.45)
    # a falling edge taken for a rising one would be 0.7 ns late
    assert edges == pytest.approx(rising, abs=1e-15)


def test_rising_edges_ignore_a_wiggle_at_mid_rail():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    value = np.array([0.0, 0.8, 1.0, 0.85, 1.2, 1.8, 0.0, 1.8, 1.8])
    edges = measure.rising_edges(time, value, 0.9, 0.45)
    assert edges == pytest.approx([1.5, 6.5])


def test_pairing_starts_at_the_nearest_reference_edge():
    ref = np.arange(10) * 10.0
    fb = np.arange(7) * 10.0 + 31.2
    ref_index, fb_index = measure.pair_edges(ref, fb)
    assert ref_index[0] == 3 and fb_index[0] == 0
    assert len(ref_index) == 7


# ---------------------------------------------------------------- known answer

def test_known_answer_recovers_step_and_offset_and_locks():
    phase = settling()
    result = run(phase)
    figures = result.figures
    # e starts at edge 1, the first edge after the unlogged preset period
    assert len(result.error) == PERIODS - 1
    assert np.max(np.abs(result.error - phase[1:])) < 1e-12
    assert figures["locked"] == 1
    assert figures["static_offset_ps"] == pytest.approx(1200.0, abs=1.0)
    assert figures["step_ps"] == pytest.approx(1000.0, abs=1.0)
    assert figures["error_spread_ps"] < 1.0
    assert abs(figures["final_error_ps"]) < 1.0
    assert figures["edges"] == PERIODS - 1
    # supply current is negative in ngspice: power must come out positive, 10 mA at 1.8 V
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["vctrl_v"] == pytest.approx(VMID, abs=1e-4)
    assert abs(figures["vctrl_drift_mv"]) < 0.1


@pytest.mark.parametrize("first, second", [(10e-3, 30e-3), (30e-3, 10e-3)])
def test_power_is_the_mean_over_the_window_of_a_changing_current(first, second):
    # the supply current steps halfway through the last 50 periods; before the window it is 100 mA,
    # which must not count; a mean of 20 mA at 1.8 V is 36 mW whichever half draws more
    wave, log, ref, _ = record(settling())
    end = ref[-1]
    middle = end - 25 * TREF
    start = end - 50 * TREF
    time = wave["time"]
    wave["i(vdd)"] = -np.where(time < start, 100e-3, np.where(time < middle, first, second))
    figures = measure.measure(wave, log, NINT, FRAC, FREF, VDD).figures
    assert figures["power_mw"] == pytest.approx(36.0, rel=0.01)


def test_period_lengths_follow_the_modulator():
    # the period from corrected edge i (edge i + 1) to the next is N_int + y[i] in the synthetic record
    y = mash111(PERIODS)
    result = run(settling(), y=y)
    assert len(result.lengths) == len(result.error) - 1
    assert np.array_equal(result.lengths, NINT + y[:len(result.lengths)])


def test_uncorrected_pattern_is_far_outside_the_band():
    result = run(settling())
    ring = slice(-50, None)
    pattern = result.raw[ring] - result.error[ring]
    assert np.ptp(pattern) > 400e-12


def test_flipped_correction_sign_does_not_lock():
    wave, log, _, _ = record(settling())
    result = measure.measure(wave, log, NINT, FRAC, FREF, VDD)
    pattern = result.raw - result.error
    flipped = result.raw + pattern
    figures = measure.lock_decision(result.edge_time, result.edge_time + result.raw, flipped,
                                    wave, FREF, VDD)
    assert figures["locked"] == 0
    assert figures["error_spread_ps"] > 200.0


@pytest.mark.parametrize("latency", [0, 2])
def test_latency_off_by_one_does_not_lock(latency):
    result = run(settling(), latency=latency)
    assert result.figures["locked"] == 0
    assert result.figures["error_spread_ps"] > 100.0


# ---------------------------------------------------------------- loops that must not pass

def test_dead_loop_drifts_and_does_not_lock():
    # vctrl 30 mV off at 75 MHz/V: 2.25 MHz of 2.635 GHz, 8.6 ps a reference period
    k = np.arange(PERIODS)
    phase = OFFSET + STEP + 8.6e-12 * np.maximum(k - 1, 0)
    result = run(phase, vctrl=lambda t: VMID + 0.03 + 0.0 * t)
    assert result.figures["locked"] == 0
    assert result.figures["error_spread_ps"] == pytest.approx(8.6 * 49 / 2, rel=0.02)
    assert abs(result.figures["vctrl_drift_mv"]) < 0.01


def test_wrong_sign_loop_does_not_lock():
    k = np.arange(PERIODS)
    phase = OFFSET + STEP * np.exp(np.maximum(k - 1, 0) / 200.0)
    result = run(phase, vctrl=lambda t: VMID + 0.03 * np.exp(t / (200 * TREF)))
    assert result.figures["locked"] == 0
    assert result.figures["error_spread_ps"] > 100.0


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tau, count", [(60.0, 240), (100.0, 340)])
def test_slowly_settling_loop_does_not_lock(tau, count, sign):
    # the last 50 periods fit the ±20 ps band, but the error still moves 15 to 25 ps across them
    phase = settling(phase_step=sign * STEP, tau=tau, count=count)
    figures = run(phase, vctrl=lambda t: VMID + 0.0 * t).figures
    assert figures["error_spread_ps"] <= 20.0
    assert 10.0 < -sign * figures["error_trend_ps"] < 30.0
    assert figures["locked"] == 0


def test_loop_settling_in_ten_periods_locks_with_no_trend():
    figures = run(settling(tau=10.0), vctrl=lambda t: VMID + 0.0 * t).figures
    assert abs(figures["error_trend_ps"]) < 0.1
    assert figures["locked"] == 1


@pytest.mark.parametrize("trend_ps, locked", [(4.0, 1), (6.0, 0), (-4.0, 1), (-6.0, 0)])
def test_trend_bound_is_five_ps_either_way(trend_ps, locked):
    # a ramp over the window: first and last 10-period means differ by (40 / 49) of the ramp
    k = np.arange(PERIODS)
    ramp = np.clip((k - (PERIODS - 50)) / 49.0, 0.0, 1.0) * trend_ps * 1e-12 * 49.0 / 40.0
    phase = settling(tau=0.1) + ramp
    figures = run(phase, vctrl=lambda t: VMID + 0.0 * t).figures
    assert figures["error_trend_ps"] == pytest.approx(trend_ps, abs=0.05)
    assert figures["locked"] == locked


def test_run_without_initial_step_does_not_lock():
    result = run(settling(phase_step=0.0))
    assert result.figures["locked"] == 0
    assert abs(result.figures["step_ps"]) < 1.0
    assert result.figures["error_spread_ps"] < 1.0


@pytest.mark.parametrize("periods, locked", [(51, 0), (52, 1)])
def test_record_must_hold_the_window_and_the_step(periods, locked):
    # settled after one period: only the record's length decides
    phase = settling(tau=0.1, count=periods)
    result = run(phase, vctrl=lambda t: VMID + 0.0 * t)
    assert result.figures["edges"] == periods - 1
    assert result.figures["locked"] == locked


def test_final_error_is_the_last_edge():
    phase = settling()
    phase[-1] += 7e-12
    phase[-2] -= 3e-12
    figures = run(phase).figures
    assert figures["final_error_ps"] == pytest.approx(7.0 - 4.0 / 50, abs=0.05)


def test_fb_stopping_before_the_end_does_not_lock():
    phase = settling()
    wave, log, _, fb = record(phase)
    stop = fb[-6] + 3e-9
    wave["v(fb)"] = np.where(wave["time"] > stop, 0.0, wave["v(fb)"])
    log = measure.ModulatorLog(log.time[:-5], log.y[:-5], log.p_m1[:-5], log.s[:-5])
    result = measure.measure(wave, log, NINT, FRAC, FREF, VDD)
    assert result.figures["locked"] == 0


def test_slipped_cycle_does_not_lock():
    # one feedback period a whole reference period long, well before the window
    phase = settling()
    phase[30:] += TREF
    result = run(phase)
    assert result.figures["locked"] == 0
    assert result.figures["error_spread_ps"] < 1.0


# ---------------------------------------------------------------- worst picked in both orders

@pytest.mark.parametrize("big, small, locked", [
    (30e-12, -10e-12, 0), (-30e-12, 10e-12, 0), (15e-12, -5e-12, 1), (-15e-12, 5e-12, 1)])
def test_spread_takes_the_largest_deviation_in_either_order(big, small, locked):
    phase = settling()
    phase[-30] += big
    phase[-10] += small
    figures = run(phase).figures
    shift = (big + small) / 50
    assert figures["error_spread_ps"] == pytest.approx(abs(big - shift) * 1e12, abs=0.2)
    assert figures["locked"] == locked


@pytest.mark.parametrize("drift_mv, locked", [(3.0, 0), (-3.0, 0), (1.0, 1), (-1.0, 1)])
def test_vctrl_drift_sign_and_size_in_either_direction(drift_mv, locked):
    # a ramp over the whole record: 40 periods between the two 10-period means
    slope = drift_mv * 1e-3 / (40 * TREF)
    figures = run(settling(), vctrl=lambda t: VMID + slope * t).figures
    assert figures["vctrl_drift_mv"] == pytest.approx(drift_mv, rel=0.01)
    assert figures["locked"] == locked


# ---------------------------------------------------------------- garbled inputs

def test_log_line_missing_in_the_middle_fails():
    wave, log, _, _ = record(settling())
    keep = np.ones(len(log.time), dtype=bool)
    keep[70] = False
    cut = measure.ModulatorLog(log.time[keep], log.y[keep], log.p_m1[keep], log.s[keep])
    with pytest.raises(measure.MeasureError, match="no line in the modulator log"):
        measure.measure(wave, cut, NINT, FRAC, FREF, VDD)


def test_counter_codes_disagreeing_with_y_fail():
    wave, log, _, _ = record(settling())
    log.s[40] = (log.s[40] + 1) % 4
    with pytest.raises(measure.MeasureError, match="P and S give"):
        measure.measure(wave, log, NINT, FRAC, FREF, VDD)


def test_y_out_of_range_fails():
    wave, log, _, _ = record(settling())
    log.y[40] = 5
    with pytest.raises(measure.MeasureError, match="outside -3..4"):
        measure.measure(wave, log, NINT, FRAC, FREF, VDD)


def test_no_fb_edges_fail():
    wave, log, _, _ = record(settling())
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="fewer than two edges"):
        measure.measure(wave, log, NINT, FRAC, FREF, VDD)


def test_nan_in_the_wave_fails():
    wave, log, _, _ = record(settling())
    wave["v(vctrl)"][1000] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.measure(wave, log, NINT, FRAC, FREF, VDD)


def test_wrong_reference_frequency_fails():
    wave, log, _, _ = record(settling())
    with pytest.raises(measure.MeasureError, match="reference period"):
        measure.measure(wave, log, NINT, FRAC, 2 * FREF, VDD)


# ---------------------------------------------------------------- files and command line

@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    wave, log, _, _ = record(settling())
    wave_path, log_path = write_record(folder, wave, log)
    return folder, wave, log, wave_path, log_path


def test_command_line_locks_and_plots(files):
    folder, _, _, wave_path, log_path = files
    png = folder / "lock.png"
    done = command(wave_path, log_path, "--plot", str(png))
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert set(measure.FIGURES) <= set(figures)
    assert figures["locked"] == 1
    assert figures["step_ps"] == pytest.approx(1000.0, abs=1.0)
    assert figures["static_offset_ps"] == pytest.approx(1200.0, abs=1.0)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (800, 500)


def test_read_wave_takes_columns_by_name(files):
    _, wave, _, wave_path, _ = files
    loaded = measure.read_wave(wave_path)
    np.testing.assert_allclose(loaded["time"], wave["time"], rtol=1e-8, atol=0)
    np.testing.assert_allclose(loaded["i(vdd)"], wave["i(vdd)"], rtol=1e-8, atol=0)


def expect_failure(wave_path, log_path, reader, path, pattern):
    with pytest.raises((measure.MeasureError, OSError), match=pattern):
        reader(path)
    done = command(wave_path, log_path)
    assert done.returncode != 0
    assert "locked" not in done.stdout
    assert not any(line.startswith("Error") for line in done.stdout.splitlines())
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_wave_file_fails(files):
    folder, _, _, _, log_path = files
    missing = folder / "absent.txt"
    expect_failure(missing, log_path, measure.read_wave, missing, "absent")


def test_missing_log_file_fails(files):
    folder, _, _, wave_path, _ = files
    missing = folder / "absent.log"
    expect_failure(wave_path, missing, measure.read_log, missing, "absent")


def test_missing_column_fails(files, tmp_path):
    _, wave, log, _, _ = files
    wave_path, log_path = write_record(tmp_path, wave, log, drop="i(vdd)")
    expect_failure(wave_path, log_path, measure.read_wave, wave_path, "missing column i\\(vdd\\)")


def test_wave_without_header_fails(files, tmp_path):
    _, _, _, wave_path, log_path = files
    lines = wave_path.read_text().splitlines()
    bare = tmp_path / "bare.txt"
    bare.write_text("\n".join(lines[1:]) + "\n")
    expect_failure(bare, log_path, measure.read_wave, bare, "no header")


def test_garbled_number_in_wave_fails(files, tmp_path):
    _, _, _, wave_path, log_path = files
    lines = wave_path.read_text().splitlines()
    fields = lines[500].split()
    fields[2] = fields[2].replace("e", "x", 1)
    lines[500] = " ".join(fields)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    expect_failure(garbled, log_path, measure.read_wave, garbled, "garbled.txt")


def test_truncated_log_line_fails(files, tmp_path):
    _, _, _, wave_path, log_path = files
    lines = log_path.read_text().splitlines()
    lines[60] = " ".join(lines[60].split()[:3])
    truncated = tmp_path / "truncated.log"
    truncated.write_text("\n".join(lines) + "\n")
    expect_failure(wave_path, truncated, measure.read_log, truncated, "3 fields")


def test_garbled_number_in_log_fails(files, tmp_path):
    _, _, _, wave_path, log_path = files
    lines = log_path.read_text().splitlines()
    fields = lines[60].split()
    fields[1] = fields[1] + ".5"
    lines[60] = " ".join(fields)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(lines) + "\n")
    expect_failure(wave_path, garbled, measure.read_log, garbled, "invalid literal")


def test_log_without_header_fails(files, tmp_path):
    _, _, _, wave_path, log_path = files
    lines = log_path.read_text().splitlines()
    bare = tmp_path / "bare.log"
    bare.write_text("\n".join(lines[1:]) + "\n")
    expect_failure(wave_path, bare, measure.read_log, bare, "first line")
