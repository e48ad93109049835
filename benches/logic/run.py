#!/usr/bin/env python3
"""Logic bench: the cases around the model (cocotb, Icarus), the loss-of-reference sweep and the reset test.

Prints failures, cal_fail_flagged, lor_periods and reset_unknowns; exits non-zero when a simulation did not run
to its end.
"""
from __future__ import annotations

import json
import os
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ["echlo_pkg", "echlo_sync", "echlo_reset_sync", "echlo_handoff", "mash111", "regs", "seq", "band_search",
       "lock_detect", "lor_detect", "feedback_control", "echlo_logic"]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
CASES = ["cold_start_25_35", "cold_start_26_00", "cold_start_26_65", "no_band_reaches", "standby_s1",
         "cold_write_u3", "lock_points_tt", "lock_points_slow", "lock_points_fast", "ladder_ends"]
LOR_LIMIT = 4.0
LOR_RINGS = 5
LOR_TRIALS = LOR_RINGS * 2 * 16


# Readers

def read_results(text):
    """(failed checks, cal_fail_flagged, worst lor in T_ref, names of failed checks) from the cases' JSON lines."""
    failed, flagged, worst, names = 0, 0, None, []
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            item = json.loads(line)
            passed = item["passed"]
            name = f"{item['case']}: {item['check']}"
        except (ValueError, KeyError, TypeError):
            raise ValueError(f"results line {number} unreadable: '{line}'") from None
        if not isinstance(passed, bool):
            raise ValueError(f"results line {number}: passed is not true or false")
        count += 1
        if not passed:
            failed += 1
            names.append(name)
        if "cal_fail_flagged" in item:
            flagged = max(flagged, int(item["cal_fail_flagged"]))
        if "lor_periods" in item:
            value = float(item["lor_periods"])
            worst = value if worst is None else max(worst, value)
    if count == 0:
        raise ValueError("no checks in the results")
    return failed, flagged, worst, names


def read_sweep(text):
    """(trials over 4 T_ref, worst lor in T_ref, false flags) of tb_lor's output; raise unless whole."""
    trials, quiet, done = [], [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "trial" and len(fields) == 5:
                trials.append(float(fields[4]))
            elif fields[0] == "quiet" and len(fields) == 4:
                quiet.append(int(fields[3]))
            elif fields == ["done"]:
                done = True
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"lor sweep line unreadable: '{line}'") from None
    if not done or len(trials) != LOR_TRIALS or len(quiet) != LOR_RINGS:
        raise ValueError(f"lor sweep incomplete: {len(trials)} trials, {len(quiet)} quiet runs, done {done}")
    return sum(value > LOR_LIMIT for value in trials), max(trials), sum(quiet)


def read_reset(text):
    """Unknown output bits from tb_reset's summary line."""
    for line in text.splitlines():
        if line.startswith("reset_test "):
            fields = dict(item.split("=", 1) for item in line.split()[1:])
            try:
                checks, unknown = int(fields["checks"]), int(fields["unknown_bits"])
            except (KeyError, ValueError):
                raise ValueError(f"reset test line unreadable: '{line}'") from None
            if checks < 2:
                raise ValueError("reset test ran no checks")
            return unknown
    raise ValueError("reset test printed no summary")


def read_junit(path):
    """Names of the cocotb tests that passed (ran to their end without an error)."""
    passed = set()
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        if not any(child.tag in ("failure", "error", "skipped") for child in case):
            passed.add(case.get("name"))
    return passed


# Runs

def icarus(name, top, work):
    vvp = work / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top, *map(str, SOURCES), str(HERE / f"{top}.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited {result.returncode}")
    return result.stdout


def cases(work):
    from cocotb_tools.runner import get_runner

    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    fb_log = work / "fb_edges.log"
    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, HERE / "tb_logic.sv"], hdl_toplevel="tb_logic", build_dir=work / "sim_build",
                 timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=work / "build.log")
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    junit = runner.test(hdl_toplevel="tb_logic", test_module="bench", build_dir=work / "sim_build", test_dir=HERE,
                        extra_env={"PYTHONPATH": path, "ECHLO_LOGIC_RESULTS": str(results),
                                   "ECHLO_LOGIC_FB_LOG": str(fb_log)},
                        plusargs=[f"+fb_log={fb_log}"], log_file=work / "cases.log")
    return results.read_text() if results.is_file() else "", read_junit(junit)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    broken = []

    try:
        text, finished = cases(work)
        failed, flagged, worst, names = read_results(text)
        crashed = [name for name in CASES if name not in finished]
    except Exception as error:  # a case that cannot run counts as failed, and the bench fails
        broken.append(f"cases: {error}")
        failed, flagged, worst, names, crashed = 1, 0, None, [], list(CASES)
    for name in names:
        print(f"# missed: {name}")
    for name in crashed:
        print(f"# did not finish: {name}")
        broken.append(f"case {name} did not finish")

    try:
        over, sweep_worst, false_flags = read_sweep(icarus("lor_sweep", "tb_lor", work))
        print(f"# lor sweep: worst {sweep_worst:.3f} T_ref, {over} trials over {LOR_LIMIT}, {false_flags} false lor")
        worst = sweep_worst if worst is None else max(worst, sweep_worst)
    except Exception as error:
        broken.append(f"lor sweep: {error}")
        over, false_flags = 1, 1

    try:
        unknown = read_reset(icarus("reset", "tb_reset", work))
    except Exception as error:
        broken.append(f"reset test: {error}")
        unknown = None

    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)

    print(f"failures = {failed + len(crashed) + over + false_flags}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"lor_periods = {worst if worst is not None else float('nan'):.3f}")
    print(f"reset_unknowns = {unknown if unknown is not None else float('nan')}")
    print(f"cpu_s = {cpu:.1f}")
    for item in broken:
        print(f"# error: {item}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
