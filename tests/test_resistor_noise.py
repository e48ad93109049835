"""Kit resistors' thermal noise in noise decks: one kit resistor against 4kT/R, and decks that can't take it."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import scripts  # noqa: E402

noise = scripts.load("resistor_noise", "benches/model/resistor_noise.py")

BOLTZMANN = 1.380649e-23
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# corners as the sign-off header sets them: (process, res and cap, temperature)
CORNERS = {"tt": ("tt", "nom", "typical", 27.0), "slow": ("ss", "high", "high", 125.0)}


def header(folder, corner):
    process, res, rescap, temp = CORNERS[corner]
    cap = "nom" if res == "nom" else res
    continuous = COMBINED / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_{res}.spice",
             f".include {continuous}/parameters_cap_{cap}.spice"]
    lines += [f".include {continuous}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {COMBINED}/rescap/res_{rescap}__cap_{rescap}__lin.spice", f".temp {temp}"]
    path = Path(folder) / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


CELLS = """* test cells
.subckt filter a b
* R1-sized, 11 kOhm
xr a b 0 sky130_fd_pr__res_xhigh_po
+ w=1.41 l=7.41
.ends filter
.subckt pair a b
xf a b filter
xh a b 0 sky130_fd_pr__res_high_po w=0.69 l=13.5  ; noisy already
.ends pair
"""


def deck(head, cells, element):
    """The short-circuit noise current of one resistor at 50 mV, and its R from the same operating point."""
    return f"""one resistor's noise
.include {head}
.include {cells}
vtop a 0 dc 0.9
{element}
vsense b 0 dc 0.85 ac 1
hsense out 0 vsense 1
.control
set num_threads=1
op
let r_dc = 0.05 / i(vsense)
echo resistance $&r_dc
noise v(out) vsense lin 1 1e4 1e4
setplot noise1
print onoise_spectrum
.endc
.end
"""


def run(path):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "resistance":
            values["resistance"] = float(words[1])
        if len(words) == 3 and words[:2] == ["onoise_spectrum", "="]:
            values["density"] = float(words[2])
    assert set(values) == {"resistance", "density"}, result.stdout[-2000:]
    return values, result.stdout


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_one_kit_resistor_gives_4kt_over_r(tmp_path, corner):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    head = header(tmp_path, corner)
    temperature = CORNERS[corner][3] + 273.15
    bare_path = tmp_path / "bare.sp"
    bare_path.write_text(deck(head, cells, "xt a b filter"))
    bare, _ = run(bare_path)

    text, found = noise.noise_deck(bare_path.read_text(), cells, tmp_path)
    assert [item.label for item in found] == ["xt.xr"]
    assert noise.NOTE in text
    path = tmp_path / "noisy.sp"
    path.write_text(text)
    noisy, output = run(path)
    (resistance, body), = noise.measured(output, found).values()

    expected = math.sqrt(4 * BOLTZMANN * temperature / noisy["resistance"])
    assert resistance == pytest.approx(noisy["resistance"], rel=0.01)
    assert 0.95 < body / resistance < 1.0
    assert noisy["density"] == pytest.approx(expected, rel=0.02)
    # the kit's body alone is silent: only the heads' 1% of R is heard
    assert bare["density"] < 0.2 * expected
    # a wrong temperature (27 C at the slow corner) would be 7% off
    if corner == "slow":
        assert abs(noisy["density"] / math.sqrt(4 * BOLTZMANN * 300.15 / noisy["resistance"]) - 1) > 0.05


def test_high_po_is_noisy_already(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    path = tmp_path / "high.sp"
    path.write_text(deck(header(tmp_path, "tt"), cells, "xh a b 0 sky130_fd_pr__res_high_po w=0.69 l=13.5"))
    values, _ = run(path)
    assert values["density"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / values["resistance"]), rel=0.02)
    with pytest.raises(noise.ResistorNoiseError):
        noise.noise_deck(path.read_text(), cells, tmp_path)


# Netlist text

def test_instrument_places_sources_inside_the_cell():
    text, found = noise.instrument(CELLS)
    assert [(item.name, item.cell, item.nodes) for item in found] == [("xr", "filter", ("a", "b", "0"))]
    lines = text.splitlines()
    at = lines.index("+ w=1.41 l=7.41")
    assert lines[at + 1].startswith("* xr:")
    assert "gkn_xr a b kn_xr 0 0.001" in lines
    assert "xkr_xr krc_xr krb_xr krs_xr sky130_fd_pr__res_xhigh_po w=1.41 l=7.41" in lines
    assert lines.index("gkn_xr a b kn_xr 0 0.001") < lines.index(".ends filter")
    assert not any(line.startswith("gkn_xh") for line in lines)


def test_placed_paths_through_the_hierarchy():
    top = "title\nxp a b pair\nxq c 0 filter\nxr d 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1\n.control\n.endc\n"
    labels = [item.label for item in noise.placed(top, CELLS)]
    assert labels == ["xp.xf.xr", "xq.xr", "xr"]
    item = noise.placed(top, CELLS)[0]
    assert item.element("r", "rkn_xr") == "r.xp.xf.rkn_xr"
    assert item.node("kra_xr") == "xp.xf.kra_xr"


def test_unknown_kit_resistor_fails():
    with pytest.raises(noise.ResistorNoiseError):
        noise.instrument(".subckt c a b\nxp a b 0 sky130_fd_pr__res_iso_pw w=2.65 l=10\n.ends c\n")
    with pytest.raises(noise.ResistorNoiseError):
        noise.instrument(".subckt c a b\nxr a b sky130_fd_pr__res_xhigh_po w=1 l=1\n.ends c\n")
    with pytest.raises(noise.ResistorNoiseError):
        noise.instrument(".subckt c a b\nxr a b 0 sky130_fd_pr__res_xhigh_po w=1 l=1\n")


@pytest.mark.parametrize("body", [
    ".include {cells}\n.include {cells}\nxt a b filter\n.control\nnoise v(a) v1 lin 1 1 1\n.endc\n",
    "xt a b filter\n.control\nnoise v(a) v1 lin 1 1 1\n.endc\n",
    ".include {cells}\nxt a b filter\n.control\nop\n.endc\n",
    ".include {cells}\nxt a b filter\nnoise v(a) v1 lin 1 1 1\n",
    ".include {cells}\nxh a b 0 sky130_fd_pr__res_high_po w=1 l=1\n.control\nnoise v(a) v1 lin 1 1 1\n.endc\n",
])
def test_decks_that_cannot_take_it(tmp_path, body):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    with pytest.raises(noise.ResistorNoiseError):
        noise.noise_deck("title\n" + body.format(cells=cells), cells, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(noise.ResistorNoiseError):
        noise.noise_deck("title\n.include x.sp\n.control\nnoise v(a) v1 lin 1 1 1\n.endc\n",
                         tmp_path / "x.sp", tmp_path)


def test_measured_once_before_each_noise(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    source = f"title\n.include {cells}\nxt a b filter\n.control\nnoise v(a) v1 lin 1 1 1\nnoise v(b) v1 lin 1 1 1\n.endc\n"
    each, _ = noise.noise_deck(source, cells, tmp_path)
    once, _ = noise.noise_deck(source, cells, tmp_path, each=False)
    assert each.count("alter @r.xt.rkn_xr[resistance]") == 2
    assert once.count("alter @r.xt.rkn_xr[resistance]") == 1
    assert each.index("op\n") < each.index("noise v(a)")


# Reading the run

def test_measured_reads_and_refuses():
    found = noise.placed("t\nxq c 0 filter\nxz d 0 filter\n", CELLS)
    good = "kit_resistor xq.xr 10989 10853\nkit_resistor xz.xr 2e4 1.9e4\n"
    assert noise.measured(good, found) == {"xq.xr": (10989.0, 10853.0), "xz.xr": (2e4, 1.9e4)}
    assert noise.measured(good + good, found, runs=2)["xz.xr"] == (2e4, 1.9e4)
    for bad in ["kit_resistor xq.xr 10989 10853\n",
                good + "kit_resistor xw.xr 1 0.5\n",
                good.replace("10853", "nan"),
                good.replace("10853", "-5"),
                good.replace("10853", "20000"),
                good.replace("10853", "x"),
                good.replace(" 10853", ""),
                ""]:
        with pytest.raises(noise.ResistorNoiseError):
            noise.measured(bad, found)
    with pytest.raises(noise.ResistorNoiseError):
        noise.measured(good, found, runs=2)
