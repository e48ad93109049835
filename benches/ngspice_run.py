#!/usr/bin/env python3
"""One ngspice run of a bench: its output, its CPU time, and a refusal of any run that reported a failure."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path


class NgspiceError(RuntimeError):
    """ngspice exited with an error or reported one; `cpu` is what the failed run took."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                     r"no such vector|is not a valid|not available or has zero length|failed!\s*$", re.I)


def without_recovered(lines):
    """ngspice's output less the overflows that an operating point recovered from.

    A Newton iterate of the first operating point can throw a kit device's internal node far out: the
    varactor's cosh (doc/failures/model-bench-varactor-cosh.md) or the xhigh_po resistor's power law, which goes
    negative far outside the rails. ngspice reports it, steps gmin and converges. Such a report is dropped only
    when gmin stepping completes within the next few lines."""
    kept, skip = [], 0
    for index, line in enumerate(lines):
        if skip:
            skip -= 1
            continue
        if re.search(r"out of range for (cosh|\^)\s*$", line):
            following = lines[index + 1:index + 6]
            if any("gmin stepping completed" in later for later in following) and not any(
                    "failed" in later.lower() for later in following):
                skip = 1 if index + 1 < len(lines) and lines[index + 1].strip().startswith("in line") else 0
                continue
        kept.append(line)
    return kept


def failures(text):
    """Lines of an ngspice log that report a failure, the recovered operating points aside."""
    return [line.strip() for line in without_recovered(text.splitlines()) if FAILURE.search(line)]


def run_deck(path):
    """Run a deck in its own folder; return its output and the CPU seconds of the ngspice process (user and
    system, from the operating system: ngspice prints none with d_cosim)."""
    path = Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    found = failures(text)
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or found:
        raise NgspiceError(f"ngspice failed on {path.name}: {found[0] if found else f'exit {code}'}", cpu)
    return text, cpu


# ---------------------------------------------------------------- kit cells that a bench places itself

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class KitCellError(RuntimeError):
    """A kit cell that a deck places is not in the kit's library, or the library is missing."""


def kit_cells(folder, body, netlist_text, name="bench_cells.spice"):
    """Write the kit cells that a deck's lines place, from the kit's library, less those the netlist brings."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(body)))
    have = set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", netlist_text))
    if not KIT_CELLS.is_file():
        raise KitCellError(f"no kit cell library at {KIT_CELLS}")
    library = KIT_CELLS.read_text()
    parts = []
    for cell in sorted(wanted - have):
        found = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", library)
        if not found:
            raise KitCellError(f"kit cell {cell} is not in {KIT_CELLS}")
        parts.append(found.group(0))
    path = Path(folder) / name
    path.write_text("* kit cells placed by the bench\n" + "\n\n".join(parts) + "\n")
    return path

