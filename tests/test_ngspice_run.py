"""The benches' ngspice runner: recovered operating points pass, every other reported failure fails."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ngspice_run  # noqa: E402


def test_recovered_cosh_overflow_only():
    recovered = ["Error: -774.92 out of range for cosh", "    in line b.xvco.xvar5n.bcg", "",
                 "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed", "point 8 1 2 3"]
    assert ngspice_run.without_recovered(recovered) == ["", "Note: Starting dynamic gmin stepping",
                                                        "Note: Dynamic gmin stepping completed", "point 8 1 2 3"]
    failed = recovered[:4] + ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
                              "Note: True gmin stepping completed"]
    assert failed[0] in ngspice_run.without_recovered(failed)
    alone = ["Error: -774.92 out of range for cosh", "    in line b.xvco.xvar5n.bcg", "doAnalyses: TRAN: aborted"]
    assert alone[0] in ngspice_run.without_recovered(alone)
    other = ["Error: no such vector v(x)", "Note: Dynamic gmin stepping completed"]
    assert ngspice_run.without_recovered(other) == other
    power = ["Error: 1.86808e+156, 2 out of range for ^", "    in line b.xcore.xpfd.xrd.brbody", "",
             "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert ngspice_run.without_recovered(power) == power[2:]
    assert ngspice_run.failures("\n".join(power)) == []
    other_range = ["Error: 3 out of range for log", "Note: Dynamic gmin stepping completed"]
    assert ngspice_run.without_recovered(other_range) == other_range


@pytest.mark.parametrize("line", ["Error: no such device xvco", "Timestep too small; time = 1e-9",
                                  "doAnalyses: TRAN:  simulation(s) aborted", "Unable to open file",
                                  "ERROR: singular matrix", "fatal error in deck", "vctrl is not a valid node",
                                  "Error: vector v(x) not available or has zero length",
                                  "Transient op failed!"])
def test_each_failure_is_found(line):
    assert ngspice_run.failures(f"start\n{line}\nvalue = 1\n") == [line.strip()]


def test_clean_log_has_no_failure():
    assert ngspice_run.failures("Note: Dynamic gmin stepping completed\nvalue = 1\nerrors = 0 counted\n") == []


def test_run_of_a_good_and_a_bad_deck(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("good\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    text, cpu = ngspice_run.run_deck(good)
    assert "v(a) = 2" in text and cpu >= 0
    bad = tmp_path / "bad.sp"
    bad.write_text("bad\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(ngspice_run.NgspiceError):
        ngspice_run.run_deck(bad)


# kit cells a deck places itself

def test_kit_cells_takes_the_placed_cells_once(tmp_path):
    body = ["xa a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1", "xb b c 0 0 vdd vdd d sky130_fd_sc_hd__nand2_1",
            "xc d 0 0 vdd vdd e sky130_fd_sc_hd__inv_1"]
    brought = ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n"
    path = ngspice_run.kit_cells(tmp_path, body, brought)
    text = path.read_text()
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1
    assert "sky130_fd_sc_hd__nand2_1 " not in text.replace("* kit cells", "")


def test_kit_cells_refuses_an_unknown_cell_and_a_missing_library(tmp_path, monkeypatch):
    with pytest.raises(ngspice_run.KitCellError):
        ngspice_run.kit_cells(tmp_path, ["xa a 0 0 vdd vdd b sky130_fd_sc_hd__nokit_1"], "")
    monkeypatch.setattr(ngspice_run, "KIT_CELLS", tmp_path / "none.spice")
    with pytest.raises(ngspice_run.KitCellError):
        ngspice_run.kit_cells(tmp_path, ["xa a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1"], "")
