#!/usr/bin/env python3
"""Write the phase_mux and pcount block decks, with their stimulus and expected edge times."""
import argparse
from pathlib import Path

T = 380e-12  # VCO period
DELAY = {0: 170e-12, 1: 240e-12}  # phase edge after its D1 edge, even and odd phases
EDGE = 40e-12  # source edges into the kit inverters
RELEASE = 4e-9  # rst falls
FIRST_D1 = RELEASE + 0.4e-9  # first d1 rising edge after release
CODE_DELAY = 3e-9  # codes change this long after each fb rising edge
PRESET = 5  # first count after release

# every N_inst from 22 to 30, with the steps 22 <-> 30 and 23 <-> 29
RATIOS = [26, 22, 30, 22, 30, 23, 29, 23, 29, 24, 25, 27, 28, 26, 24, 28, 25, 30, 27, 22]

# mc for each mux cycle of the phase_mux deck: runs of every length up to six switches
MC_PATTERN = [0, 0, 1, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 0,
              1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 1, 0, 1, 0]


def codes(ratio):
    """P - 1 and S for N_inst = 4P - S."""
    p = -(-ratio // 4)
    return p - 1, 4 * p - ratio


def phase_rise(k, after):
    """First rising edge of phase k at or after a time."""
    first = FIRST_D1 + k * T + DELAY[k % 2]
    n = max(0, -(-(after - first) // (4 * T)))
    return first + n * 4 * T


def d1_edge(k, rise):
    """The D1 edge that launched a rising edge of phase k."""
    return rise - DELAY[k % 2]


class Divider:
    """Cycle model of the phase mux and counter, for the expected edges."""

    def __init__(self):
        self.select = 0
        self.count = PRESET
        self.s_latched = 0
        self.time = FIRST_D1

    def run_mux(self, mc_for_cycle):
        rises, switches = [], []
        for mc in mc_for_cycle:
            rise = phase_rise(self.select, self.time)
            rises.append(rise)
            fall = rise + 2 * T
            if mc:
                self.select = (self.select - 1) % 4
                switches.append((self.select, fall))
            self.time = fall
        return rises, switches

    def run_counter(self, ratios):
        loads, switches, rises = [], [], []
        index = 0
        while index < len(ratios) + 1:
            rise = phase_rise(self.select, self.time)
            rises.append(rise)
            if self.count == 0:
                p, s = codes(ratios[min(index, len(ratios) - 1)])
                loads.append((rise, self.select))
                self.count, self.s_latched = p, s
                index += 1
            else:
                self.count -= 1
            fall = rise + 2 * T
            if self.count < self.s_latched:
                self.select = (self.select - 1) % 4
                switches.append((self.select, fall))
            self.time = fall
        return loads, switches, rises


def source(name, net, levels, times):
    """PWL source driving a kit inverter, so the block sees its complement."""
    points = [f"0 {'{vdd}' if not levels[0] else 0}"]
    level = levels[0]
    for when, new in zip(times, levels[1:]):
        if new == level:
            continue
        points.append(f"{when * 1e9:.4f}n {'{vdd}' if level == 0 else 0}")
        points.append(f"{(when + EDGE) * 1e9:.4f}n {'{vdd}' if new == 0 else 0}")
        level = new
    body = " ".join(points)
    return f"v{name} {name}_s 0 pwl({body})\nxi{name} {name}_s 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_2\n"


def clock_sources():
    text = "* D1 and D2 outputs, static in reset, free-running after release\n"
    half = T - EDGE
    text += f"vd1 d1_s 0 pulse({{vdd}} 0 {FIRST_D1 * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {half * 1e12:.1f}p {2 * T * 1e12:.1f}p)\n"
    text += f"vd1b d1b_s 0 pulse(0 {{vdd}} {FIRST_D1 * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {half * 1e12:.1f}p {2 * T * 1e12:.1f}p)\n"
    for k in range(4):
        start = FIRST_D1 + (k % 2) * T + DELAY[k % 2]
        high, low = ("0", "{vdd}") if k < 2 else ("{vdd}", "0")
        text += (f"vph{k} ph{k}_s 0 pulse({low} {high} {start * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
                 f"{(2 * T - EDGE) * 1e12:.1f}p {4 * T * 1e12:.1f}p)\n")
    for net in ["d1", "d1b", "ph0", "ph1", "ph2", "ph3"]:
        text += f"xi{net} {net}_s 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_2\n"
    text += source("rst", "rst", [1, 0], [RELEASE])
    return text


def window_control(switches, prefix):
    """ngspice lines: slack from each new select at the mux to its phase's rise."""
    lines = ["* window slack: new select at the mux to the rise of its phase",
             "let slack = 10",
             "let desel = 10"]
    counts = {k: 0 for k in range(4)}
    for k, _ in switches:
        counts[k] += 1
    for k in range(4):
        lines += ["let n = 1",
                  f"while n <= {counts[k]}",
                  f"  meas tran tsel when v({prefix}.sel{k})=$&vmid rise=$&n td={RELEASE * 1e9:g}n",
                  f"  meas tran tph when v(ph{k})=$&vmid rise=1 td=$&tsel",
                  "  let gap = (tph - tsel)/tvco",
                  "  if gap < slack",
                  "    let slack = gap",
                  "  end",
                  f"  meas tran tdes when v({prefix}.sel{(k + 1) % 4})=$&vmid fall=$&n td={RELEASE * 1e9:g}n",
                  f"  meas tran tph when v(ph{(k + 1) % 4})=$&vmid rise=1 td=$&tdes",
                  "  let gap = (tph - tdes)/tvco",
                  "  if gap < desel",
                  "    let desel = gap",
                  "  end",
                  "  let n = n + 1",
                  "end"]
    lines += ["echo \"window_slack_t = $&slack\"", "echo \"deselect_slack_t = $&desel\""]
    return lines


def edges_control(signal, name, expected):
    """ngspice lines: count rising edges of a signal and store their times."""
    return [f"let above = {signal} gt vmid",
            "let npts = length(above)",
            "let step = above[1,npts-1] - above[0,npts-2]",
            "let rising = step gt 0",
            f"let {name}_count = mean(rising)*(npts-1)",
            f"let {name}_t = unitvec({expected + 4})",
            "let n = 1",
            f"while n <= {name}_count",
            f"  if n <= {expected + 4}",
            f"    meas tran edge when {signal}=$&vmid rise=$&n",
            f"    let {name}_t[n-1] = edge",
            "  end",
            "  let n = n + 1",
            "end"]


def header(title, generator_note):
    return (f"{title}\n* written by benches/blocks/divider_decks.py; {generator_note}\n\n"
            ".option method=trap\n"
            "vdd vdd 0 {vdd}\n"
            "* the blocks' own supply, for their current\n"
            "vcore core 0 {vdd}\n\n")


def mux_deck():
    model = Divider()
    rises, switches = model.run_mux(MC_PATTERN)
    mc_times = [rise + 0.8 * T for rise in rises]
    stop = rises[-1] + 3 * T
    text = header("phase_mux block deck", "edit the script, not this file")
    text += clock_sources()
    text += "* mc changes 0.8T after each mux rising edge, as the counter's does\n"
    text += source("mc", "mc", [0] + MC_PATTERN, mc_times)
    text += "\n* divider core, the counter loading the mux output\n"
    text += "xmux core 0 ph0 ph1 ph2 ph3 mc rst clk par phase_mux\n"
    text += "xcnt core 0 clk 0 core core 0 0 core 0 core rst d1 d1b par ph0 mc_count fb lorclk pcount\n"
    text += "xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1\n"
    text += "cfb fb 0 10f\nclor lorclk 0 10f\n\n"
    expected = [round((b - a) / T, 4) for a, b in zip(rises, rises[1:])]
    lines = [".control",
             f"tran 1p {stop * 1e9:.3f}n 0 5p",
             "let vmid = v(vdd)[0]/2",
             f"let tvco = {T:.4e}",
             "compose cycles values " + " ".join(f"{c:g}" for c in expected)]
    lines += edges_control("v(clk)", "mux", len(rises))
    # The mux's delay differs by phase (up to 50 ps at slow); the counter's output is retimed, so
    # only a missing, extra or wrong-length cycle counts here.
    lines += ["* every mux cycle against the model's, within 0.25T",
              "let errors = abs(mux_count - " + str(len(rises)) + ")",
              "let n = 1",
              f"while n < {len(rises)}",
              "  let length = (mux_t[n] - mux_t[n-1])/tvco",
              "  let want = cycles[n-1]",
              "  if abs(length - want) > 0.25",
              "    let errors = errors + 1",
              "  end",
              "  let n = n + 1",
              "end",
              "echo \"cycle_errors = $&errors\""]
    lines += window_control(switches, "xmux")
    lines += [".endc", ".end"]
    return text + "\n".join(lines) + "\n"


def counter_deck():
    model = Divider()
    loads, switches, rises = model.run_counter(RATIOS)
    fb = [d1_edge(k, rise) + 2 * T for rise, k in loads]
    periods = [round((b - a) / T, 4) for a, b in zip(fb, fb[1:])]
    assert periods == [float(r) for r in RATIOS], periods
    changes = [edge + CODE_DELAY for edge in fb[:-1]]
    stop = fb[-1] + 4 * T
    text = header("pcount block deck", "edit the script, not this file")
    text += clock_sources()
    text += f"* codes from the modulator, changing {CODE_DELAY * 1e9:g} ns after each fb rising edge\n"
    bits = [codes(r) for r in RATIOS]
    for i in range(3):
        text += source(f"p{i}", f"p{i}", [(p >> i) & 1 for p, _ in bits], changes)
    for i in range(2):
        text += source(f"s{i}", f"s{i}", [(s >> i) & 1 for _, s in bits], changes)
    text += f"* first count after release: {PRESET}\n"
    for i in range(3):
        text += source(f"pre{i}", f"pre{i}", [(PRESET >> i) & 1], [])
    text += "\n* divider core\n"
    text += "xmux core 0 ph0 ph1 ph2 ph3 mc rst clk par phase_mux\n"
    text += "xcnt core 0 clk p0 p1 p2 s0 s1 pre0 pre1 pre2 rst d1 d1b par ph0 mc fb lorclk pcount\n"
    text += "* PFD clock pin and wire on fb, wire on lorclk\n"
    text += "xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1\n"
    text += "cfb fb 0 10f\nclor lorclk 0 10f\n\n"
    lines = [".control",
             f"tran 1p {stop * 1e9:.3f}n 0 5p",
             "let vmid = v(vdd)[0]/2",
             f"let tvco = {T:.4e}",
             "compose ratios values " + " ".join(str(r) for r in RATIOS)]
    lines += edges_control("v(fb)", "fb", len(fb))
    # retimed edges are exact to a few ps; 0.03T (11 ps) catches a skew between the two retiming paths
    lines += ["* every fb period in VCO periods, against 4P - S of the codes latched for it",
              f"let errors = abs(fb_count - {len(fb)})",
              "let n = 1",
              f"while n < {len(fb)}",
              "  let length = (fb_t[n] - fb_t[n-1])/tvco",
              "  let want = ratios[n-1]",
              "  echo \"fb_period_$&n = $&length\"",
              "  if abs(length - want) > 0.03",
              "    let errors = errors + 1",
              "  end",
              "  let n = n + 1",
              "end",
              "echo \"ratio_errors = $&errors\"",
              "* lorclk over ten periods after release, in VCO periods",
              "meas tran lor_first when v(lorclk)=$&vmid rise=2",
              "meas tran lor_last when v(lorclk)=$&vmid rise=12",
              "let lorclk_period = (lor_last - lor_first)/10/tvco",
              "echo \"lorclk_period_t = $&lorclk_period\"",
              f"meas tran core_current avg i(vcore) from={RELEASE * 1e9 + 10:g}n to={stop * 1e9:.3f}n",
              "let core_ma = -core_current*1e3",
              "echo \"core_ma = $&core_ma\"",
              f"let first = (fb_t[0] - {FIRST_D1:.4e})/tvco",
              "echo \"first_fb_t = $&first\""]
    lines += window_control(switches, "xmux")
    lines += ["* retiming: fb_raw against the D1 edges of its parity",
              "let setup = 10",
              "let hold = 10",
              "let n = 1",
              f"while n <= {len(fb)}",
              "  meas tran traw when v(xcnt.fbr)=$&vmid rise=$&n",
              "  meas tran tfall when v(xcnt.fbr)=$&vmid fall=$&n",
              "  meas tran parity find v(xcnt.pq) at=$&tfall",
              "  if parity > vmid",
              "    meas tran tedge when v(xcnt.ckb)=$&vmid rise=1 td=$&traw",
              "  else",
              "    meas tran tedge when v(xcnt.cka)=$&vmid rise=1 td=$&traw",
              "  end",
              "  let ahead = (tedge - traw)",
              "  let behind = traw - (tedge - 2*tvco)",
              "  let late = tfall - (tedge + 2*tvco)",
              "  let early = (tedge + 4*tvco) - tfall",
              "  if ahead < setup",
              "    let setup = ahead",
              "  end",
              "  if early < setup",
              "    let setup = early",
              "  end",
              "  if behind < hold",
              "    let hold = behind",
              "  end",
              "  if late < hold",
              "    let hold = late",
              "  end",
              "  let n = n + 1",
              "end",
              "let setup = setup*1e12",
              "let hold = hold*1e12",
              "echo \"retime_setup_ps = $&setup\"",
              "echo \"retime_hold_ps = $&hold\"",
              ".endc", ".end"]
    return text + "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).parent))
    folder = Path(parser.parse_args().out)
    (folder / "phase_mux.sp").write_text(mux_deck())
    (folder / "pcount.sp").write_text(counter_deck())


if __name__ == "__main__":
    main()
