"""Tests of the tuning-table wrapper around the vco bench."""
import os
import subprocess
import sys

from scripts import ROOT, load

SCRIPT = ROOT / "benches" / "char" / "vco_tuning.py"
vco_tuning = load("vco_tuning", "benches/char/vco_tuning.py")


def test_missing_cells_are_included(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss\n.ends vco\n.subckt coil vss p n\n.ends coil\n")
    path = vco_tuning.netlist_with_cells(netlist, tmp_path)
    text = path.read_text()
    assert text.startswith(netlist.read_text())
    assert f".include {ROOT / 'analog' / 'bias.sp'}" in text
    assert f".include {ROOT / 'analog' / 'cml_div2.sp'}" in text


def test_a_complete_netlist_is_used_as_it_is(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss\n.ends\n.SUBCKT cml_div2 vdd vss\n.ends\n")
    assert vco_tuning.netlist_with_cells(netlist, tmp_path) == netlist


def test_fails_without_its_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode != 0
