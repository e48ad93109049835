"""The logic bench's readers and fb-log checks against known answers and garbled inputs."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "tests"))
import fblog  # noqa: E402
import rules  # noqa: E402
from scripts import load  # noqa: E402
from test_mash import mash_reference  # noqa: E402

# several benches have a run.py, so this one is loaded under a name of its own
run = load("logic_run", "benches/logic/run.py")

M = 1 << rules.FRAC_BITS
CASES = ROOT / "tests" / "cases" / "logic"


# Results of the cases

def lines(*items):
    return "".join(json.dumps(item) + "\n" for item in items)


def test_results_known_answer():
    text = (CASES / "results_sample.jsonl").read_text()
    failed, flagged, worst, names = run.read_results(text)
    assert (failed, flagged, worst) == (1, 1, 3.304)
    assert names == ["cold start 26.65: locked"]


def test_results_worst_in_both_orders():
    low = {"case": "a", "check": "lor", "passed": True, "lor_periods": 1.2}
    high = {"case": "b", "check": "lor", "passed": True, "lor_periods": 3.3}
    assert run.read_results(lines(low, high))[2] == 3.3
    assert run.read_results(lines(high, low))[2] == 3.3


@pytest.mark.parametrize("text", [
    "",
    "not json\n",
    lines({"case": "a", "check": "b"}),
    lines({"case": "a", "check": "b", "passed": "yes"}),
    lines({"check": "b", "passed": True}),
])
def test_results_garbled(text):
    with pytest.raises(ValueError):
        run.read_results(text)


# Loss-of-reference sweep

def sweep_text(worst=2.99, quiet=0, trials=run.LOR_TRIALS, done=True):
    body = [f"trial 150.0 1 {index % 16} {1.0 if index else worst}" for index in range(trials)]
    body += [f"quiet {ring} 10000 {quiet if ring == 150 else 0}" for ring in (150, 200, 300, 375, 450)]
    return "\n".join(body + (["done"] if done else [])) + "\n"


def test_sweep_known_answer():
    assert run.read_sweep(sweep_text()) == (0, 2.99, 0)
    assert run.read_sweep(sweep_text(worst=4.5, quiet=2)) == (1, 4.5, 2)


def test_sweep_worst_in_both_orders():
    text = sweep_text()
    reordered = "\n".join(reversed(text.strip().splitlines()[:-1])) + "\ndone\n"
    assert run.read_sweep(reordered)[1] == run.read_sweep(text)[1] == 2.99


@pytest.mark.parametrize("text", [
    "",
    sweep_text(done=False),
    sweep_text(trials=run.LOR_TRIALS - 1),
    sweep_text().replace("trial 150.0 1 0 2.99", "trial 150.0 1 0 x"),
    sweep_text() + "something else\n",
])
def test_sweep_garbled(text):
    with pytest.raises(ValueError):
        run.read_sweep(text)


# Reset test

def test_reset_reader():
    assert run.read_reset("unknown bit 3 in reset\nreset_test checks=3001 unknown_bits=2\n") == 2
    assert run.read_reset("reset_test checks=3001 unknown_bits=0\n") == 0
    for text in ["", "reset_test checks=0 unknown_bits=0\n", "reset_test checks=5\n",
                 "reset_test checks=5 unknown_bits=x\n"]:
        with pytest.raises(ValueError):
            run.read_reset(text)


# fb log

def log_rows(frac, count, start_ns=100.0, reset_edges=2):
    """Rows as tb_logic logs them, from the textbook modulator (dither off, constant frac)."""
    ys = mash_reference(frac, count)
    ys = [0, 0, 0] + ys[:count - 3]
    rows = [(start_ns - 10 * (reset_edges - index), 0, 0, frac, 0, 0, 0) for index in range(reset_edges)]
    total = 0
    for index, y in enumerate(ys):
        total += y * M - (frac if index >= 3 else 0)
        rows.append((start_ns + 10 * index, y, total, frac, 0, 0, 1))
    return rows


def test_residues_known_answer():
    frac = round(0.35 * M)
    rows = log_rows(frac, 200)
    sums = fblog.residues(rows)
    assert sums[:2] == [None, None]
    assert sums[2:] == [row[2] for row in rows[2:]]
    assert all(-2 * M < value < 2 * M for value in sums[2:])
    assert fblog.residue_matches(rows) == []


def test_residue_mismatch_found():
    rows = log_rows(round(0.35 * M), 50)
    broken = list(rows)
    time_ns, y, residue, *rest = broken[20]
    broken[20] = (time_ns, y, -residue if residue else 5, *rest)
    assert fblog.residue_matches(broken) == [20]
    swapped = [(t, -y, r, *rest) for t, y, r, *rest in rows]
    assert fblog.residue_matches(swapped)


def test_first_count_check():
    rows = log_rows(0, 40)              # frac 0: y and the residue stay 0
    passed, detail = fblog.first_count_check(rows, rules.first_count(0.0, 26.0), 26.0)
    assert passed and detail["expected"] == 25          # 21 + 1 + round(3.12)
    assert not fblog.first_count_check(rows, 26, 26.0)[0]
    assert not fblog.first_count_check(rows, 24, 26.0)[0]
    assert not fblog.first_count_check(rows[:2], 25, 26.0)[0]


def test_park_check():
    rows = log_rows(0, 40)              # restart point 3.12 at every edge: parks at the first edge allowed
    first = fblog.ARMING_EDGES + rules.GATE_WAIT_FB + 1
    request = rows[5][0] - 1.0
    passed, detail = fblog.park_check(rows[:5 + first], request, 26.0)
    assert passed and detail["expected"] == first
    assert not fblog.park_check(rows[:5 + first + 1], request, 26.0)[0]
    assert not fblog.park_check(rows[:5 + first - 1], request, 26.0)[0]


def test_park_check_falls_back_after_16():
    rows = log_rows(0, 40)
    shifted = [(t, y, r + M // 2, *rest) for t, y, r, *rest in rows]      # residue 0.5: never near a whole
    request = rows[5][0] - 1.0
    last = fblog.ARMING_EDGES + rules.GATE_WAIT_FB + rules.PARK_LIMIT
    # The logged residue no longer matches the sum of y, so the check must fail on that alone.
    assert not fblog.park_check(shifted[:5 + last], request, 26.0)[0]


def test_torn_check():
    rows = [(float(index), 0, 0, 0 if index < 10 else 31457, 0, 0, 1) for index in range(20)]
    assert fblog.torn_check(rows, -1.0, [0, 31457]) == (False, {0, 31457})
    torn = rows[:10] + [(10.0, 0, 0, 31456, 0, 0, 1)] + rows[11:]
    assert fblog.torn_check(torn, -1.0, [0, 31457])[0]
    back = rows + [(20.0, 0, 0, 0, 0, 0, 1)]
    assert fblog.torn_check(back, -1.0, [0, 31457])[0]


def test_fb_log_reader(tmp_path):
    path = tmp_path / "fb.log"
    path.write_text("10.0 0 0 367002 1 0 1\n20.0 1 -5 367002 0 12 1\n")
    assert fblog.read_fb_log(path) == [(10.0, 0, 0, 367002, 1, 0, 1), (20.0, 1, -5, 367002, 0, 12, 1)]
    for text in ["10.0 0 0 1 0 0\n", "10.0 0 0 1 0 0 x\n", "20.0 0 0 1 0 0 1\n10.0 0 0 1 0 0 1\n"]:
        path.write_text(text)
        with pytest.raises(ValueError):
            fblog.read_fb_log(path)
    with pytest.raises(FileNotFoundError):
        fblog.read_fb_log(tmp_path / "absent.log")
