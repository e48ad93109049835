"""MASH 1-1-1 modulator: the RTL under Icarus against a textbook model, and its d_cosim wrapper under ngspice."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mash111.sv"
TESTBENCH = ROOT / "tests" / "mash_tb.sv"
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import cosim  # noqa: E402

CYCLES = 1 << 16
FRAC_035 = round(0.35 * (1 << 20))
SEED = 0x2D5A3C
LATENCY = 3  # clocked edges before the first input reaches y


# Testbench output

def parse_testbench(text):
    """Header settings, reset codes and per-cycle (y, p_m1, s) from mash_tb; raise on anything else."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# mash_tb "):
        raise ValueError("missing testbench header")
    settings = {}
    for item in lines[0].split()[2:]:
        key, _, value = item.partition("=")
        settings[key] = int(value)
    if set(settings) != {"frac", "n_int", "dither", "cycles"}:
        raise ValueError(f"garbled header: {lines[0]}")

    resets, cycles, done = [], [], None
    for line in lines[1:]:
        fields = line.split()
        if done is not None or not fields:
            raise ValueError(f"unexpected line: '{line}'")
        kind, values = fields[0], fields[1:]
        try:
            numbers = [int(value) for value in values]
        except ValueError:
            raise ValueError(f"not numbers: '{line}'") from None
        if kind == "reset" and len(numbers) == 3:
            resets.append(tuple(numbers))
        elif kind == "cycle" and len(numbers) == 3:
            cycles.append(tuple(numbers))
        elif kind == "done" and len(numbers) == 1:
            done = numbers[0]
        else:
            raise ValueError(f"unexpected line: '{line}'")
    if done is None or done != settings["cycles"] or len(cycles) != done:
        raise ValueError(f"run incomplete: {len(cycles)} cycles, done {done}")
    if len(resets) != 2:
        raise ValueError(f"expected 2 reset lines, got {len(resets)}")
    return settings, resets, cycles


def run_testbench(build, frac, n_int=0, dither=0, cycles=CYCLES):
    vvp = build / "mash_tb.vvp"
    if not vvp.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "mash_tb", str(TESTBENCH), str(RTL)],
                       check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+frac={frac}", f"+n_int={n_int}", f"+dither={dither}",
                             f"+cycles={cycles}"], check=True, capture_output=True, text=True)
    return parse_testbench(result.stdout)


# Textbook modulator

def lfsr_bits(seed, count):
    """Bit 0 of x^23 + x^18 + 1, shifting left, one per cycle from the seed."""
    state = seed or 1
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        state = ((state << 1) | (((state >> 22) ^ (state >> 17)) & 1)) & ((1 << 23) - 1)
    return bits


def mash_reference(frac, count, dither=0, seed=SEED):
    """Unpipelined MASH 1-1-1: each stage adds the new residue of the one before in the same cycle."""
    modulus = 1 << 20
    dither_bits = lfsr_bits(seed, count) if dither else [0] * count
    residue = [0, 0, 0]
    carry2_previous = carry3_previous = carry3_second = 0
    ys = []
    for n in range(count):
        stage_input = frac + dither_bits[n]
        carries = []
        for stage in range(3):
            total = residue[stage] + stage_input
            carries.append(total // modulus)
            residue[stage] = total % modulus
            stage_input = residue[stage]
        carry1, carry2, carry3 = carries
        ys.append(carry1 + carry2 - carry2_previous + carry3 - 2 * carry3_previous + carry3_second)
        carry2_previous, carry3_second, carry3_previous = carry2, carry3_previous, carry3
    return ys


# Checks on a run

def check_mean(ys, frac, tolerance=2.0 ** -12):
    mean = sum(ys) / len(ys)
    target = frac / (1 << 20)
    assert abs(mean - target) <= tolerance, f"mean of y {mean:.6f}, expected {target:.6f}"


def check_codes(cycles, n_int):
    for index, (y, p_m1, s) in enumerate(cycles):
        assert -3 <= y <= 4, f"cycle {index}: y = {y}"
        assert 5 <= p_m1 <= 7 and 0 <= s <= 3, f"cycle {index}: p_m1 = {p_m1}, s = {s}"
        assert 4 * (p_m1 + 1) - s == 25 + n_int + y, f"cycle {index}: N = {4 * (p_m1 + 1) - s}, y = {y}"


def check_reset(resets):
    for p_m1, s, y in resets:
        assert (p_m1 + 1, s) == (7, 2), f"reset gives P = {p_m1 + 1}, S = {s}"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("mash")


# RTL runs

@pytest.mark.parametrize("dither", [0, 1])
def test_fraction_mean_and_codes(build, dither):
    settings, resets, cycles = run_testbench(build, FRAC_035, dither=dither)
    assert settings == {"frac": FRAC_035, "n_int": 0, "dither": dither, "cycles": CYCLES}
    ys = [y for y, _, _ in cycles]
    check_mean(ys, FRAC_035)
    check_codes(cycles, n_int=0)
    check_reset(resets)


@pytest.mark.parametrize("dither", [0, 1])
def test_matches_textbook_model(build, dither):
    _, _, cycles = run_testbench(build, FRAC_035, dither=dither, cycles=4096)
    expected = [0] * LATENCY + mash_reference(FRAC_035, 4096 - LATENCY, dither=dither)
    assert [y for y, _, _ in cycles] == expected


@pytest.mark.parametrize("n_int, frac", [(0, 1), (0, (1 << 20) - 1), (1, 1 << 19), (1, 3)])
def test_full_range(build, n_int, frac):
    _, resets, cycles = run_testbench(build, frac, n_int=n_int, dither=1, cycles=8192)
    check_codes(cycles, n_int)
    check_reset(resets)
    check_mean([y for y, _, _ in cycles], frac, tolerance=2.0 ** -10)


def test_reaches_both_ends(build):
    _, _, cycles = run_testbench(build, 1 << 19, n_int=1, dither=1, cycles=CYCLES)
    ys = {y for y, _, _ in cycles}
    assert min(ys) == -3 and max(ys) == 4
    ratios = {4 * (p_m1 + 1) - s for _, p_m1, s in cycles}
    assert min(ratios) == 23 and max(ratios) == 30


def test_rtl_lints_clean():
    verilator = shutil.which("verilator")
    assert verilator, "verilator not found"
    result = subprocess.run([verilator, "--lint-only", "-Wall", str(RTL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# The checks themselves

def test_mean_check_catches_factor_two_and_sign():
    ys = mash_reference(FRAC_035, CYCLES)
    check_mean(ys, FRAC_035)
    with pytest.raises(AssertionError):
        check_mean([2 * y for y in ys], FRAC_035)
    with pytest.raises(AssertionError):
        check_mean([-y for y in ys], FRAC_035)
    with pytest.raises(AssertionError):
        check_mean(ys, 2 * FRAC_035)


def test_code_check_catches_swapped_sign_and_range():
    good = [(1, 6, 2), (-2, 5, 1), (4, 7, 3)]
    check_codes(good, n_int=0)
    with pytest.raises(AssertionError):
        check_codes([(-y, p_m1, s) for y, p_m1, s in good], n_int=0)
    with pytest.raises(AssertionError):
        check_codes(good, n_int=1)
    for bad in [(5, 7, 0), (-4, 5, 1)]:
        with pytest.raises(AssertionError):
            check_codes([bad] + good, n_int=0)
        with pytest.raises(AssertionError):
            check_codes(good + [bad], n_int=0)


def test_reset_check():
    check_reset([(6, 2, 0)])
    for bad in [(7, 2, 0), (6, 3, 0)]:
        with pytest.raises(AssertionError):
            check_reset([(6, 2, 0), bad])
        with pytest.raises(AssertionError):
            check_reset([bad, (6, 2, 0)])


GOOD_OUTPUT = """# mash_tb frac=5 n_int=0 dither=0 cycles=2
reset 6 2 0
cycle 0 6 3
cycle 1 6 2
reset 6 2 0
done 2
"""


def test_parser_accepts_whole_output():
    settings, resets, cycles = parse_testbench(GOOD_OUTPUT)
    assert settings["frac"] == 5 and resets == [(6, 2, 0)] * 2 and cycles == [(0, 6, 3), (1, 6, 2)]


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("done 2\n", ""),
    GOOD_OUTPUT.replace("cycle 1 6 2\n", ""),
    GOOD_OUTPUT.replace("cycle 1 6 2", "cycle x 6 2"),
    GOOD_OUTPUT.replace("cycle 1 6 2", "cycle 1 6"),
    GOOD_OUTPUT.replace("# mash_tb", "# other"),
    GOOD_OUTPUT + "cycle 0 6 3\n",
    GOOD_OUTPUT.replace("reset 6 2 0\ndone", "done"),
])
def test_parser_rejects_garbled_output(text):
    with pytest.raises(ValueError):
        parse_testbench(text)


# Co-simulation wrapper

def test_log_reader(tmp_path):
    log = tmp_path / "mash_cosim.log"
    log.write_text("# fb_time_ns y p_m1 s\n5.026000 0 6 2\n15.026001 -1 5 0\n")
    assert cosim.read_log(log) == [(5.026, 0, 6, 2), (15.026001, -1, 5, 0)]
    for text in ["", "5.0 0 6 2\n", "# fb_time_ns y p_m1 s\n5.0 0 6\n", "# fb_time_ns y p_m1 s\n5.0 z 6 2\n",
                 "# fb_time_ns y p_m1 s\n5.0 0 6 2\n4.0 0 6 2\n", "# fb_time_ns y p_m1 s\n5.0 5 6 2\n"]:
        log.write_text(text)
        with pytest.raises(ValueError):
            cosim.read_log(log)
    with pytest.raises(FileNotFoundError):
        cosim.read_log(tmp_path / "absent.log")


COSIM_DECK = """d_cosim wrapper of the modulator
vfb fb 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
vrst rst 0 pwl(0 0 22n 0 22.05n 1.8)
abridge [fb rst] [fb_digital rst_digital] threshold
.model threshold adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
{model}
{instance}
adriver [p2_digital p1_digital p0_digital s1_digital s0_digital] [p2 p1 p0 s1 s0] driver
.model driver dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
.control
tran 10p 400n 0 10p
meas tran edge when v(fb)=0.9 rise=3
meas tran code when v(s0)=0.9 cross=1
.endc
.end
"""


def test_log_summary():
    rows = [(25.0, 0, 6, 3), (35.0, 1, 6, 2), (45.0, -3, 5, 2), (55.0, 4, 7, 3)]
    assert cosim.summarise(rows, n_int=0) == {"edges_logged": 4, "y_min": -3, "y_max": 4, "y_mean": 0.5,
                                              "inconsistent_codes": 0}
    assert cosim.summarise(rows, n_int=1)["inconsistent_codes"] == 4
    assert cosim.summarise([(25.0, -1, 6, 3)] + rows, n_int=0)["inconsistent_codes"] == 1
    assert cosim.summarise(rows + [(65.0, -1, 6, 3)], n_int=0)["inconsistent_codes"] == 1
    with pytest.raises(ValueError):
        cosim.summarise([], n_int=0)


def test_cosim_under_ngspice(tmp_path):
    model, instance = cosim.compile_modulator(tmp_path, FRAC_035, delay=0.33e-9)
    (tmp_path / "run.sp").write_text(COSIM_DECK.format(model=model, instance=instance))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # Reset is released at 22 ns, so the log starts at the third edge (25 ns) and holds 38 of the 40.
    rows = cosim.read_log(tmp_path / cosim.LOG_NAME)
    assert len(rows) == 38
    assert all(abs(time_ns - (25.025 + 10 * index)) < 0.02 for index, (time_ns, *_) in enumerate(rows))
    expected = [0] * LATENCY + mash_reference(FRAC_035, len(rows) - LATENCY)
    assert [y for _, y, _, _ in rows] == expected
    check_codes([(y, p_m1, s) for _, y, p_m1, s in rows], n_int=0)

    # s0 first moves at the third edge (S from 2 to 3), one clock-to-out and half a ramp later.
    figures = dict(line.replace(" ", "").split("=", 1) for line in result.stdout.splitlines()
                   if line.startswith(("edge ", "code ")))
    delay = float(figures["code"]) - float(figures["edge"])
    assert abs(delay - (0.33 + 0.05) * 1e-9) < 0.02e-9


def test_compile_rejects_bad_settings(tmp_path):
    for settings in [{"frac": 1 << 20}, {"frac": -1}, {"frac": 5, "n_int": 2}, {"frac": 5, "dither": 3},
                     {"frac": 5, "seed": 1 << 23}, {"frac": 5, "delay": None}, {"frac": 5, "delay": 0.0}]:
        settings = {"delay": 0.33e-9} | settings
        with pytest.raises(ValueError):
            cosim.compile_modulator(tmp_path, **settings)
