#!/usr/bin/env python3
"""Tuning tables of the LC oscillator at one corner: the vco bench's runs with every band at the middle of the
control range as well, and nine control points on bands 0, 16 and 31."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "vco" / "run.py"
CELLS = ("bias", "cml_div2")


def netlist_with_cells(netlist, folder):
    """The bench's netlist, with the cells the vco bench needs that it lacks included from analog/."""
    text = Path(netlist).read_text()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in text.lower()]
    if not missing:
        return Path(netlist)
    path = Path(folder) / "cells_vco_tuning.spice"
    path.write_text(text + "".join(f"\n.include {ROOT / 'analog' / (cell + '.sp')}\n" for cell in missing))
    return path


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not Path(netlist).is_file():
        sys.exit(f"missing {netlist or 'SIGNOFF_NETLIST'}")
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist_with_cells(netlist, folder)), VCO_TABLE="1",
               VCO_RUN="signoff sim signoff/echlo.toml char_vco")
    sys.exit(subprocess.run([sys.executable, str(BENCH)], env=env).returncode)


if __name__ == "__main__":
    main()
