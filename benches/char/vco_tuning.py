#!/usr/bin/env python3
"""Tuning curves of the LC oscillator: every band across the control range, at one corner."""
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BANDS = range(32)
ENDS = (0.3, 0.85, 1.4)
LINEARITY_BANDS = (0, 16, 31)
LINEARITY_POINTS = tuple(round(v, 4) for v in np.linspace(0.3, 1.4, 9))
SETTLE_NS = 20
CYCLES = 20
WINDOW_NS = 10
MAXSTEP_PS = 7
PARALLEL = 2
DIVIDER = Path(__file__).resolve().parents[2] / "analog" / "cml_div2.sp"
FIGURE = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


def bench_deck(header, netlist, band, controls, vdd):
    """One band, one transient a control voltage, frequency timed over CYCLES after SETTLE_NS."""
    bits = "\n".join(
        f"vbit{k} bitb{k} 0 {0 if band >> k & 1 else vdd}\n"
        f"xbit{k} bitb{k} 0 0 vdrv vdrv b{k} sky130_fd_sc_hd__inv_1" for k in range(5))
    stop = SETTLE_NS + WINDOW_NS
    divider = "" if ".subckt cml_div2" in Path(netlist).read_text().lower() else f".include {DIVIDER}"
    sweep = " ".join(f"{v}" for v in controls)
    return f"""vco tuning, band {band}
.include {header}
.include {netlist}
{divider}

* supplies and bias
vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}
vbias vbias 0 {vdd}
* bias currents from a PMOS mirror, as the bias block sources them; its output cannot rise past vbias
iref pref 0 20u
xpref pref pref vbias vbias sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpvco ib pref vbias vbias sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpd1 ibd1 pref vbias vbias sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* band code and enable from kit inverters
{bits}
venb enb 0 0
xen enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* control voltage through the filter's R3 and C3
vcontrol vc 0 0.85
r3 vc vctrl 15k
c3 vctrl 0 1.5p

xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib vco
xcoil 0 p n coil

* divider D1 as the tank's load, running, 10 fF on each output
vdivider vdiv 0 {vdd}
vrstb rstb 0 {vdd}
xrst rstb 0 0 vdrv vdrv rst sky130_fd_sc_hd__inv_1
vend1b end1b 0 0
xend1 end1b 0 0 vdrv vdrv end1 sky130_fd_sc_hd__inv_1
xd1 vdiv 0 p n d1ip d1in d1qp d1qn rst end1 ibd1 cml_div2
cd1ip d1ip 0 10f
cd1in d1in 0 10f
cd1qp d1qp 0 10f
cd1qn d1qn 0 10f

* A differential start replaces the device noise that ngspice's transient lacks.
.ic v(p)={0.57 * vdd + 0.05:.3f} v(n)={0.57 * vdd - 0.05:.3f}
.option method=trap
.control
set num_threads=1
foreach vset {sweep}
  alter vcontrol dc=$vset
  tran 0.1p {stop}n 0 {MAXSTEP_PS}p
  let vd = v(p) - v(n)
  let vcm = 0.5 * (v(p) + v(n))
  let idd = -i(vsupply)
  meas tran period trig vd val=0 rise=1 td={SETTLE_NS}n targ vd val=0 rise={CYCLES + 1} td={SETTLE_NS}n
  meas tran top max v(p) from={SETTLE_NS}n to={stop}n
  meas tran bottom min v(p) from={SETTLE_NS}n to={stop}n
  meas tran common avg vcm from={SETTLE_NS}n to={stop}n
  meas tran current avg idd from={SETTLE_NS}n to={stop}n
  let f_ghz = {CYCLES} / period / 1e9
  let amp_v = 0.5 * (top - bottom)
  let idd_ma = current * 1e3
  echo point $vset $&f_ghz $&amp_v $&common $&idd_ma
  destroy all
end
.endc
.end
"""


def parse(text, band, controls):
    """Rows from ngspice's output; a missing, failed or non-numeric figure raises ValueError."""
    if re.search(r"failed|error", text, re.IGNORECASE):
        raise ValueError(f"band {band}: ngspice reported a failure")
    rows = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            vctrl, f_ghz, amp_v, vcm_v, idd_ma = (float(x) for x in match.groups())
        except ValueError as exc:
            raise ValueError(f"band {band}: unreadable figures in {line!r}") from exc
        if not all(np.isfinite([vctrl, f_ghz, amp_v, vcm_v, idd_ma])) or f_ghz <= 0:
            raise ValueError(f"band {band}: bad figures in {line!r}")
        rows.append(dict(band=band, vctrl=vctrl, f_ghz=f_ghz, amp_v=amp_v, vcm_v=vcm_v, idd_ma=idd_ma))
    if sorted(r["vctrl"] for r in rows) != sorted(controls):
        raise ValueError(f"band {band}: expected points at {list(controls)}, found {[r['vctrl'] for r in rows]}")
    return rows


def simulate(folder, header, netlist, band, controls, vdd):
    name = f"band{band:02d}"
    path = folder / f"{name}.sp"
    path.write_text(bench_deck(header, netlist, band, controls, vdd))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited {done.returncode} on {name}")
    return parse(done.stdout + done.stderr, band, controls)


def curves(rows):
    """{band: (vctrl array, frequency array)}, sorted by vctrl."""
    table = {}
    for row in rows:
        table.setdefault(row["band"], []).append((row["vctrl"], row["f_ghz"]))
    return {band: tuple(np.array(x) for x in zip(*sorted(points))) for band, points in table.items()}


def band_overlap_pct(table, low=0.3, mid=0.85, high=1.4):
    """Least overlap of adjacent bands over the control range, in % of the step between them.

    table maps band -> {vctrl: frequency}. A higher band must sit lower in frequency; its top end (at high)
    overlaps the next lower band's bottom end (at low). The step is the drop at mid. Returns (pct, band)."""
    worst = None
    for band in sorted(table)[:-1]:
        upper, lower = table[band], table[band + 1]
        step = upper[mid] - lower[mid]
        if step <= 0:
            raise ValueError(f"band {band + 1} is not below band {band}")
        pct = 100 * (lower[high] - upper[low]) / step
        if worst is None or pct < worst[0]:
            worst = (pct, band)
    return worst


def kvco(vctrl, f_ghz):
    """Mean gain in MHz/V over the sweep and the largest local departure from it in %."""
    vctrl, f_ghz = np.asarray(vctrl, float), np.asarray(f_ghz, float)
    if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise ValueError("need two or more increasing control points")
    mean = 1e3 * (f_ghz[-1] - f_ghz[0]) / (vctrl[-1] - vctrl[0])
    local = 1e3 * np.diff(f_ghz) / np.diff(vctrl)
    return mean, float(100 * np.max(np.abs(local - mean)) / abs(mean))


def plot(rows, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=110)
    for band, (vctrl, f_ghz) in sorted(curves(rows).items()):
        ax.plot(vctrl, f_ghz, color=plt.cm.viridis(band / 31), lw=1.4 if band in LINEARITY_BANDS else 0.8)
    for edge in (2.535, 2.665):
        ax.axhline(edge, color="k", ls="--", lw=0.7)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f_vco (GHz)")
    ax.set_title(f"VCO tuning, bands 0 (top) to 31, {corner} (benches/char/vco_tuning.py)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def write_csv(rows, path, corner):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/char/vco_tuning.py at corner {corner}\n")
        writer = csv.DictWriter(handle, fieldnames=["band", "vctrl", "f_ghz", "amp_v", "vcm_v", "idd_ma"])
        writer.writeheader()
        for row in sorted(rows, key=lambda r: (r["band"], r["vctrl"])):
            writer.writerow({k: (round(v, 5) if isinstance(v, float) else v) for k, v in row.items()})


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for path in (header, netlist):
        if not Path(path).is_file():
            sys.exit(f"missing {path}")

    jobs = [(band, sorted(set(ENDS) | (set(LINEARITY_POINTS) if band in LINEARITY_BANDS else set())))
            for band in BANDS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(simulate, folder, header, netlist, band, controls, vdd) for band, controls in jobs]
        try:
            results = [future.result() for future in futures]
        except (RuntimeError, ValueError) as exc:
            for future in futures:
                future.cancel()
            sys.exit(f"vco tuning failed: {exc}")
    rows = [row for result in results for row in result]

    table = {}
    for row in rows:
        table.setdefault(row["band"], {})[row["vctrl"]] = row["f_ghz"]
    overlap, worst_band = band_overlap_pct(table)
    gains = {band: kvco(*curves(rows)[band]) for band in LINEARITY_BANDS}
    steps = [table[b][0.85] - table[b + 1][0.85] for b in BANDS if b + 1 in table]

    docs = os.environ.get("VCO_TUNING_DOCS")
    write_csv(rows, folder / f"vco_tuning_{corner}.csv", corner)
    plot(rows, folder / f"vco_tuning_{corner}.png", corner)
    if docs:
        write_csv(rows, Path(docs) / "tables" / f"vco_tuning_{corner}.csv", corner)
        plot(rows, Path(docs) / "plots" / f"vco_tuning_{corner}.png", corner)

    print(f"fmin_ghz = {table[31][0.3]:.4f}")
    print(f"fmax_ghz = {table[0][1.4]:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"overlap_worst_band = {worst_band}")
    print(f"step_min_mhz = {1e3 * min(steps):.2f}")
    print(f"step_max_mhz = {1e3 * max(steps):.2f}")
    for band in LINEARITY_BANDS:
        print(f"kvco_b{band}_mhz_v = {gains[band][0]:.2f}")
        print(f"kvco_spread_b{band}_pct = {gains[band][1]:.1f}")
    print(f"kvco_mhz_v = {gains[16][0]:.2f}")
    print(f"kvco_spread_pct = {max(g[1] for g in gains.values()):.1f}")
    spans = [1e3 * (table[b][1.4] - table[b][0.3]) for b in BANDS]
    print(f"span_min_mhz = {min(spans):.1f}")
    print(f"amp_min_v = {min(r['amp_v'] for r in rows):.3f}")
    print(f"amp_max_v = {max(r['amp_v'] for r in rows):.3f}")
    print(f"vcm_min_v = {min(r['vcm_v'] for r in rows):.3f}")
    print(f"vcm_max_v = {max(r['vcm_v'] for r in rows):.3f}")
    print(f"idd_max_ma = {max(r['idd_ma'] for r in rows):.3f}")


if __name__ == "__main__":
    main()
