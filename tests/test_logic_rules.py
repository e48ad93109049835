"""The logic's band-search, gain and wake rules (benches/logic/rules.py) against hand-worked answers."""
import sys
from pathlib import Path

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
    # 133 uA x 75 MHz/V over 4 uA x (390.625 kHz a count / 0.4 V) = 2553.6, in sixteenths
    assert rules.GAIN_TARGET == 40858
    # 15 MHz over 3.125 MHz a count, in 32nds of a count
    assert rules.RESEARCH_LIMIT == 154
    # N / 2^20 x 32 counts, in 32nds: N >> 10
    assert rules.TARGET_SHIFT == 10
    assert rules.FIRST_COUNT_BASE == rules.N_BASE - rules.RELEASE_LATENCY


def test_constants_follow_the_file():
    changed = rules.parse_package(PACKAGE_TEXT.replace("SEARCH_WINDOW = 256;", "SEARCH_WINDOW = 512;"))
    assert changed["TARGET_SHIFT"] == 9 and changed["RESEARCH_LIMIT"] == 2 * 154 - 1
    changed = rules.parse_package(PACKAGE_TEXT.replace("DESIGN_KVCO_MHZ = 75;", "DESIGN_KVCO_MHZ = 150;"))
    assert changed["GAIN_TARGET"] == 2 * 40858 - 1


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
    target = rules.target_count(26.0)
    assert not rules.research(target, 832 + 4)        # 12.5 MHz away
    assert rules.research(target, 832 + 5)            # 15.6 MHz away
    assert rules.research(target, 832 - 5) and not rules.research(target, 832 - 4)


# Gain calibration

@pytest.mark.parametrize("kvco_mhz, icode", [(75, 13), (100, 5), (60, 22), (40, 31), (200, 0)])
def test_gain_code_at_known_gain(kvco_mhz, icode):
    low = rules.expected_count(2.6e9 - kvco_mhz * 1e6 * 0.2, rules.GAIN_WINDOW)
    high = rules.expected_count(2.6e9 + kvco_mhz * 1e6 * 0.2, rules.GAIN_WINDOW)
    code = rules.gain_code(int(low), int(high))
    assert code == icode
    if 0 < code < rules.ICODE_MAX:
        assert abs(code - rules.ideal_code(kvco_mhz * 1e6)) <= 0.6


def test_gain_code_catches_factor_two_and_swapped_counts():
    low, high = 6656 - 38, 6656 + 39          # 77 counts: 75.2 MHz/V
    assert rules.gain_code(low, high) == 13
    assert rules.gain_code(low - 38, high + 39) != 13
    assert rules.gain_code(high, low) == 0


def test_reach():
    # 75 MHz/V band centred on 2.60 GHz reaches 2.60 +- 41 MHz
    low, high = int(rules.expected_count(2.585e9, 2048)), int(rules.expected_count(2.615e9, 2048))
    assert rules.reaches(low, high, rules.target_count(26.0))
    assert rules.reaches(low, high, rules.target_count(26.4))
    assert not rules.reaches(low, high, rules.target_count(26.45))
    assert rules.reaches(low, high, rules.target_count(25.6))
    assert not rules.reaches(low, high, rules.target_count(25.55))
    assert not rules.reaches(high, low, rules.target_count(26.0))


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
