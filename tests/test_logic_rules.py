"""The logic's band-search, gain and wake rules (benches/logic/rules.py) against hand-worked answers."""
import sys
from pathlib import Path

import math

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import rules  # noqa: E402

PACKAGE_TEXT = (ROOT / "rtl" / "echlo_pkg.sv").read_text()
STEP_HZ = 20e6   # band step of the synthetic bank below


def bank(top_hz=2.90e9, step_hz=STEP_HZ):
    """A bank whose f(vmid) falls by step_hz a code, as the real one does."""
    return lambda band: int(rules.expected_count(top_hz - step_hz * band, rules.SEARCH_WINDOW))


# Package reader

def test_constants_by_hand():
    # 133 uA x 75 MHz/V over 3.55 uA x (390.625 kHz a count / 0.2 V) = 1438.6, in sixteenths
    assert rules.GAIN_TARGET == 23018
    # 12 MHz over 390.625 kHz a gain count, in 32nds of a count
    assert rules.RESEARCH_LIMIT == 983
    # N / 2^20 x 32 counts, in 32nds: N >> 10
    assert rules.TARGET_SHIFT == 10
    assert rules.GAIN_SCALE == 8
    assert rules.FIRST_COUNT_BASE == rules.N_BASE - rules.RELEASE_LATENCY
    assert rules.icp_ua(0) == pytest.approx(60.35) and rules.icp_ua(31) == pytest.approx(170.4)


def test_constants_follow_the_file():
    changed = rules.parse_package(PACKAGE_TEXT.replace("SEARCH_WINDOW = 256;", "SEARCH_WINDOW = 512;"))
    assert changed["TARGET_SHIFT"] == 9 and changed["GAIN_SCALE"] == 4 and changed["RESEARCH_LIMIT"] == 983
    changed = rules.parse_package(PACKAGE_TEXT.replace("GAIN_WINDOW     = 2048;", "GAIN_WINDOW     = 4096;"))
    assert changed["RESEARCH_LIMIT"] == 2 * 983 and changed["GAIN_TARGET"] == 46037
    changed = rules.parse_package(PACKAGE_TEXT.replace("DESIGN_KVCO_MHZ = 75;", "DESIGN_KVCO_MHZ = 150;"))
    assert changed["GAIN_TARGET"] == 46037


def test_truncating_division_and_casts():
    text = ("package echlo_pkg;\nlocalparam int A = -7 / 2;\nlocalparam int B = $clog2(33);\n"
            "localparam longint C = longint'(1 << 30) * 8;\nlocalparam int D = int'(C / 4);\nendpackage\n")
    with pytest.raises(ValueError):
        rules.parse_package(text)                 # C / 4 = 2^31 overflows an int
    values = rules.parse_package(text.replace("int'(C / 4)", "int'(C / 16)"))
    assert values == {"A": -3, "B": 6, "C": 1 << 33, "D": 1 << 29}


@pytest.mark.parametrize("text", [
    "",
    "localparam int A = 1;",
    "package echlo_pkg;\nendpackage\n",
    "package echlo_pkg;\nlocalparam int A = B + 1;\nendpackage\n",
    "package echlo_pkg;\nlocalparam int A = 1.5;\nendpackage\n",
    "package echlo_pkg;\nlocalparam int A = 1;\nlocalparam int A = 2;\nendpackage\n",
    "package echlo_pkg;\nlocalparam int A = 65536 * 65536;\nendpackage\n",
    "package echlo_pkg;\nlocalparam int A = 4 ** 2;\nendpackage\n",
    "package echlo_pkg;\nlocalparam int A = (1;\nendpackage\n",
    "package echlo_pkg;\nlocalparam real A = 1;\nendpackage\n",
])
def test_garbled_package_fails(text):
    with pytest.raises(ValueError):
        rules.parse_package(text)


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rules.load(tmp_path / "absent.sv")


# Targets and counts

def test_target_count():
    assert rules.target_count(26.0) == 832.0
    assert rules.target_count(25.35) == 811.1875       # 811.2 truncated to 32nds
    assert rules.n_code(26.65) == (1, round(0.65 * (1 << 20)))
    assert rules.expected_count(2.6e9, 256) == pytest.approx(832.0)
    assert rules.expected_count(2.6e9, 2048) == pytest.approx(6656.0)
    for bad in (24.9, 27.0):
        with pytest.raises(ValueError):
            rules.n_code(bad)


# Band search

@pytest.mark.parametrize("target_hz, band", [
    (2.60e9, 15),           # exactly on band 15
    (2.609e9, 15),          # nearer 15 (2.60) than 14 (2.62)
    (2.611e9, 14),          # nearer 14
    (2.591e9, 15),          # nearer 15 than 16 (2.58)
    (2.589e9, 16),
    (3.20e9, 0),            # above every band
    (2.00e9, 31),           # below every band
])
def test_search_takes_the_nearest_band(target_hz, band):
    target = rules.expected_count(target_hz, rules.SEARCH_WINDOW)
    target = int(target * 32) / 32
    assert rules.search(bank(), target) == band


def test_search_trace_is_five_trials_and_a_neighbour():
    band, count, trials = rules.search_trace(bank(), rules.target_count(26.0))
    assert [code for code, _ in trials[:5]] == [16, 8, 12, 14, 15]
    assert len(trials) == 6 and trials[5][0] in (band, 16) and band == 15 and count == 832


def test_search_tie_goes_to_the_lower_code():
    counts = {code: 900 - 6 * code for code in range(32)}   # band 10 at 840, band 11 at 834
    assert rules.search(counts.__getitem__, 837.0) == 10
    assert rules.search(counts.__getitem__, 836.96875) == 11


def test_search_rejects_a_rising_bank():
    # A bank read the wrong way up (frequency rising with the code) must not give the nearest band.
    rising = lambda band: int(rules.expected_count(2.28e9 + STEP_HZ * band, rules.SEARCH_WINDOW))
    target = rules.target_count(26.0)
    assert abs(rising(rules.search(rising, target)) - target) > 3


def test_search_rejects_bad_input():
    with pytest.raises(ValueError):
        rules.search(bank(), 0.0)
    with pytest.raises(ValueError):
        rules.search(bank(), 832.01)
    with pytest.raises(ValueError):
        rules.search(lambda band: -1, 832.0)


def test_research_window():
    # The vmid gain count of 26.0 is 6656; W = 12 MHz is 30.72 counts.
    target = rules.target_count(26.0)
    assert not rules.research(target, 6656 + 30)        # 11.72 MHz away
    assert rules.research(target, 6656 + 31)            # 12.11 MHz away
    assert rules.research(target, 6656 - 31) and not rules.research(target, 6656 - 30)
    assert not rules.research(rules.target_count(26.12), 6656)


# Gain calibration

STEP_V = rules.GAIN_STEP_MV * 1e-3
COUNT_HZ_PER_V = rules.REF_HZ * rules.COUNT_DIVIDE / rules.GAIN_WINDOW / STEP_V   # K of one count a step


def counts_of(frequency):
    """The three gain counts, whole cntclk cycles, of a tuning f(vctrl) in Hz."""
    return tuple(int(rules.expected_count(frequency(0.85 + side * STEP_V), rules.GAIN_WINDOW)) for side in (-1, 0, 1))


def read_gain(counts, target):
    """K in Hz/V that the rule takes at the lock point."""
    gain, scale = rules.gain_terms(counts, target)
    return gain / scale * COUNT_HZ_PER_V


def rising(k_vmid_hz, per_mhz=0.01, f_vmid=2.6e9):
    """A tuning whose K rises by per_mhz a MHz of frequency, K(f) = K0 (1 + a (f - f_vmid)): (f(v), K(v))."""
    a = per_mhz / 1e6

    def frequency(vctrl):
        return f_vmid + math.expm1(a * k_vmid_hz * (vctrl - 0.85)) / a

    def gain(vctrl):
        return k_vmid_hz * math.exp(a * k_vmid_hz * (vctrl - 0.85))

    return frequency, gain


def straight(k_hz, f_vmid=2.6e9):
    return lambda vctrl: f_vmid + k_hz * (vctrl - 0.85)


@pytest.mark.parametrize("kvco_mhz, icode", [(75, 20), (100, 11), (60, 30), (50, 31), (200, 0)])
def test_gain_code_at_known_gain(kvco_mhz, icode):
    counts = counts_of(straight(kvco_mhz * 1e6))
    code = rules.gain_code(counts, rules.target_count(26.0))
    assert code == icode
    if 0 < code < rules.ICODE_MAX:
        assert abs(code - rules.ideal_code(kvco_mhz * 1e6)) <= 1.0


@pytest.mark.parametrize("kvco_mhz", [55, 70, 90, 120])
@pytest.mark.parametrize("n", [25.91, 25.96, 26.0, 26.04, 26.09])
def test_gain_code_on_a_curved_tuning(kvco_mhz, n):
    # K rising 0.5% a MHz, lock points up to 9 MHz either side of f(vmid). A count is 2.6% of a 75 MHz/V
    # secant, so K is read within 6% and the product lands within 6% of the design where the code is inside its
    # range.
    frequency, gain = rising(kvco_mhz * 1e6, per_mhz=0.005)
    counts, target = counts_of(frequency), rules.target_count(n)
    k_lock = gain(0.85 + rules.lock_position(counts, target) * STEP_V)
    code = rules.gain_code(counts, target)
    assert read_gain(counts, target) == pytest.approx(k_lock, rel=0.06)
    ideal = rules.ideal_code(k_lock)
    if 0 <= ideal <= rules.ICODE_MAX:
        assert rules.icp_ua(code) * k_lock / 1e6 == pytest.approx(133 * 75, rel=0.06)
        assert abs(code - ideal) <= 1.5
    else:
        assert code == (0 if ideal < 0 else rules.ICODE_MAX)


def test_lock_position_at_vmid_and_the_ladder_ends():
    counts = counts_of(straight(75e6))
    assert counts == (6617, 6656, 6694)             # 39 and 38 counts a step
    assert rules.lock_position(counts, rules.target_count(26.0)) == 0.0
    assert rules.lock_position(counts, 6694 / 8) == 1.0
    assert rules.lock_position(counts, 6617 / 8) == -1.0
    assert rules.lock_position(counts, 6636 / 8) == pytest.approx(-20 / 39)
    assert rules.lock_position(counts, 6713 / 8) == pytest.approx(1.5)      # the upper secant, extended
    # At the ladder ends K is the nearer secant, at vmid their mean.
    assert rules.gain_terms(counts, 6694 / 8) == (2 * 38 * 38 * 32, 2 * 38 * 32)
    assert rules.gain_terms(counts, 6617 / 8) == (2 * 39 * 39 * 32, 2 * 39 * 32)
    gain, scale = rules.gain_terms(counts, 832.0)
    assert gain / scale == 38.5
    for target in (6617 / 8, 832.0, 6694 / 8):
        assert rules.reaches(counts, target)
        assert abs(rules.gain_code(counts, target) - rules.ideal_code(75e6)) <= 1.0


@pytest.mark.parametrize("below, above", [(30, 50), (50, 30)])
def test_unequal_secants_in_both_orders(below, above):
    counts = (6656 - below, 6656, 6656 + above)
    for position, expected in [(-2.0, below), (-1.0, below), (-0.5, below), (-0.25, 0.75 * below + 0.25 * above),
                               (0.0, 0.5 * (below + above)), (0.25, 0.25 * below + 0.75 * above), (0.5, above),
                               (1.0, above), (2.5, above)]:
        secant = above if position > 0 else below
        target = (6656 + position * secant) / 8
        assert rules.lock_position(counts, target) == pytest.approx(position)
        gain, scale = rules.gain_terms(counts, target)
        assert gain / scale == pytest.approx(expected)
    # The weaker secant asks for the larger code, on whichever side it lies.
    low_code = rules.gain_code(counts, (6656 - below) / 8)
    high_code = rules.gain_code(counts, (6656 + above) / 8)
    assert (low_code > high_code) == (below < above)
    assert low_code == rules.gain_code((6656 - below, 6656, 6656 + below), 832.0)


def test_rising_gain_read_at_the_lock_point():
    # Design review X1: K rising 1% a MHz, the lock point 0.5 MHz under f(vmid). The one-sided bracket on the
    # target's side reads 13% low; the interpolated secants read K at the lock point within 3%.
    frequency, gain = rising(150e6)
    counts = counts_of(frequency)
    target = rules.target_count(25.995)
    k_lock = gain(0.85 + rules.lock_position(counts, target) * STEP_V)
    one_sided = (counts[1] - counts[0]) * COUNT_HZ_PER_V
    assert one_sided / k_lock == pytest.approx(0.87, abs=0.01)
    assert read_gain(counts, target) / k_lock == pytest.approx(1.0, abs=0.03)
    assert abs(rules.gain_code(counts, target) - rules.ideal_code(k_lock)) <= 1.0


def test_gain_code_catches_factor_two_and_swapped_counts():
    counts = (6656 - 38, 6656, 6656 + 38)    # 74.2 MHz/V
    target = rules.target_count(26.0)
    assert rules.gain_code(counts, target) == 21
    assert rules.gain_code((6656 - 76, 6656, 6656 + 76), target) <= 4
    assert rules.gain_code(counts[::-1], target) == 0
    assert not rules.reaches(counts[::-1], target)
    with pytest.raises(ValueError):
        rules.lock_position(counts[::-1], target)


def test_tie_goes_to_the_lower_code(monkeypatch):
    # K = GAIN_TARGET / 648 puts the design product halfway between codes 23 and 24 (40 and 41 units).
    gain, scale = rules.GAIN_TARGET, 648
    errors = [abs(((rules.ICP_OFFSET + code) * gain << rules.GAIN_FRAC) - rules.GAIN_TARGET * scale)
              for code in range(32)]
    assert errors[23] == errors[24] == min(errors)
    monkeypatch.setattr(rules, "gain_terms", lambda counts, target: (gain, scale))
    assert rules.gain_code((0, 0, 0), 832.0) == 23
    monkeypatch.setattr(rules, "gain_terms", lambda counts, target: (gain, scale + 1))
    assert rules.gain_code((0, 0, 0), 832.0) == 24


def test_reach():
    # 75 MHz/V band centred on 2.60 GHz reaches 2.60 +- 41 MHz (2.75 steps of 15 MHz)
    counts = counts_of(straight(75e6))
    assert rules.reaches(counts, rules.target_count(26.0))
    assert rules.reaches(counts, rules.target_count(26.4))
    assert not rules.reaches(counts, rules.target_count(26.43))
    assert rules.reaches(counts, rules.target_count(25.6))
    assert not rules.reaches(counts, rules.target_count(25.57))
    assert not rules.reaches((6617, 6656, 6656), rules.target_count(25.9))     # a flat upper secant


@pytest.mark.parametrize("counts, target", [
    ((6617, 6656), 832.0),
    ((6617, 6656, 6694, 6700), 832.0),
    ((-1, 6656, 6694), 832.0),
    ((6617, 6656, 6694), 832.01),
    ((6617, 6656, 6694), 0.0),
])
def test_gain_rejects_bad_input(counts, target):
    for rule in (rules.gain_code, rules.lock_position, rules.reaches):
        with pytest.raises(ValueError):
            rule(counts, target)


# Wake

def test_first_count_and_codes():
    # 26.0: lag 3.12 cycles; residue 0.3 plus lag 3.42 rounds to 3: 21 + 1 + 3
    assert rules.first_count(0.3, 26.0) == 25
    assert rules.first_count(0.4, 26.0) == 26
    assert rules.first_count(-1.5, 25.35) == 21 + 0 + 2     # 0.35 - 1.5 + 3.042 = 1.89
    assert rules.first_count(-1.5, 26.35) == 21 + 1 + 2     # 0.35 - 1.5 + 3.162 = 2.01
    assert rules.preset_codes(26) == (6, 2)
    assert rules.preset_codes(29) == (7, 3)
    assert rules.preset_codes(1) == (0, 3)
    for count in range(1, 33):
        p_m1, s = rules.preset_codes(count)
        assert 4 * (p_m1 + 1) - s == count and 0 <= s <= 3
    with pytest.raises(ValueError):
        rules.preset_codes(33)


def test_parks():
    assert rules.parks(-0.12, 26.0)          # 3.00
    assert rules.parks(-0.24, 26.0)          # 2.880
    assert not rules.parks(-0.25, 26.0)      # 2.870
    assert rules.parks(-0.35 - 0.04, 26.35)  # frac 0.35 counts too: 0.35 - 0.39 + 3.162 = 3.122
    assert not rules.parks(-0.04, 26.35)
    assert not rules.parks(0.5, 26.0) and not rules.parks(-0.5, 26.0)
