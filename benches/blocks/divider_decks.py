#!/usr/bin/env python3
"""Write the phase_mux and pcount block decks, with their stimulus and expected edge times."""
import argparse
from pathlib import Path

T = 375e-12  # VCO period, the div bench's 2.665 GHz
EDGE = 40e-12  # source edges into the kit inverters
RELEASE = 4e-9  # rst falls
CATCH = RELEASE + 0.6e-9  # the d1 edge that catches the reference edge, 100 ps after it
PHASE_START = CATCH + 4 * T  # D2 starts on this d1 edge
CODE_DELAY = 0.6e-9  # codes change this long after each fb rising edge, inverters included

# Prescaler timing in the chain, from the div bench's waves (the CML stage at 2.665 GHz, D1, D2 and the
# converters, 40 to 100 ns): each phase's rise after its D1 edge (ph0, ph2 after d1, ph1, ph3 after
# d1b), how much less than T d1b rises after d1, and the high times of d1, d1b and each phase in T.
PHASE_DELAY = {"tt": (40.7e-12, 33.7e-12, 27.6e-12, 31.5e-12),
               "slow": (55.0e-12, 47.8e-12, 39.1e-12, 44.4e-12),
               "fast": (23.2e-12, 15.8e-12, 12.8e-12, 14.8e-12)}
D1B_EARLY = {"tt": 3.6e-12, "slow": 5.6e-12, "fast": 1.9e-12}
D1_HIGH = {"tt": (0.992, 1.010), "slow": (0.954, 0.981), "fast": (1.002, 1.012)}
PHASE_HIGH = {"tt": (1.978, 1.981, 1.995, 1.994),
              "slow": (1.923, 1.921, 1.942, 1.942),
              "fast": (1.986, 1.991, 1.998, 1.998)}
# The kit inverters that drive the block rise later than they fall, and each carries its own load.
# Their outputs are high this much shorter than their sources are low (T), and the phase sources start
# this much ahead of the chain's delay (s), both set from the mux deck's own phase_delay, phase_high and
# d1_high figures. A phase's load moves with the selection, so its delay at the measured edge differs
# between the decks by up to 6 ps.
INVERTER_SKEW = {"tt": (0.174, 0.158, 0.158, 0.156),
                 "slow": (0.167, 0.153, 0.155, 0.157),
                 "fast": (0.190, 0.169, 0.169, 0.173)}
D1_SKEW = {"tt": (0.150, 0.150), "slow": (0.152, 0.149), "fast": (0.162, 0.164)}
SOURCE_LEAD = {"tt": (12.9e-12, -3.0e-12, -3.1e-12, 0.4e-12),
               "slow": (14.0e-12, -4.1e-12, -4.2e-12, 2.1e-12),
               "fast": (13.6e-12, -2.4e-12, -2.4e-12, 2.7e-12)}
# mc for a mux cycle changes this long after the rise of the cycle before: half a period after that
# cycle's fall at fast, where the phases are high longest, as the counter's does
MC_AFTER_RISE = (max(max(h) for h in PHASE_HIGH.values()) + 0.5) * T
PRESET = (5, 3)  # first count after release, P - 1 and S: 21 VCO cycles

# every N_inst from 22 to 30, with the steps 22 <-> 30 and 23 <-> 29
RATIOS = [26, 22, 30, 22, 30, 23, 29, 23, 29, 24, 25, 27, 28, 26, 24, 28, 25, 30, 27, 22]

# mc for each mux cycle of the phase_mux deck: runs of every length up to six switches
MC_PATTERN = [0, 0, 1, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 0,
              1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 1, 0, 1, 0]


def codes(ratio):
    """P - 1 and S for N_inst = 4P - S."""
    p = -(-ratio // 4)
    return p - 1, 4 * p - ratio


def d1_offset(k):
    """Time from D2's start to the D1 edge that launches phase k's first rise, at tt."""
    return k * T - (D1B_EARLY["tt"] if k % 2 else 0)


def phase_rise(k, after):
    """First rising edge of phase k at or after a time."""
    first = PHASE_START + d1_offset(k) + PHASE_DELAY['tt'][k]
    n = max(0, -(-(after - first) // (4 * T)))
    return first + n * 4 * T


def d1_edge(k, rise):
    """The D1 edge that launched a rising edge of phase k, on the grid of T (d1b's early rise left out)."""
    return rise - PHASE_DELAY['tt'][k] + (D1B_EARLY["tt"] if k % 2 else 0)


class Divider:
    """Cycle model of the phase mux and counter, for the expected edges."""

    def __init__(self, select=0):
        self.select = select
        self.count, self.s_latched = PRESET
        self.time = PHASE_START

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


def corner_param(name, values, unit=""):
    """A .param that takes the slow or fast value from the corner's supply."""
    return (f".param {name} = {{vdd < 1.75 ? {values['slow']:.4g}{unit} : "
            f"(vdd > 1.85 ? {values['fast']:.4g}{unit} : {values['tt']:.4g}{unit})}}\n")


def clock_sources():
    period = 4 * T * 1e12
    edge = EDGE * 1e12
    text = "* prescaler timing of the corner, as in the chain; the sources lead for their inverters\n"
    # Whole picoseconds: with 735.2p, a phase source's breakpoint at slow fell a hair from another
    # and the time step collapsed there.
    for k in range(4):
        text += corner_param(f"phase_source_delay{k}",
                             {c: round((PHASE_DELAY[c][k] - SOURCE_LEAD[c][k]) * 1e12) for c in PHASE_DELAY}, "p")
    text += corner_param("d1b_early", {c: round(D1B_EARLY[c] * 1e12) for c in D1B_EARLY}, "p")
    for k in range(4):
        text += corner_param(f"phase_source_low{k}",
                             {c: round((PHASE_HIGH[c][k] + INVERTER_SKEW[c][k]) * T * 1e12 - edge)
                              for c in PHASE_HIGH}, "p")
    for i, net in enumerate(["d1", "d1b"]):
        text += corner_param(f"{net}_source_low",
                             {c: round((D1_HIGH[c][i] + D1_SKEW[c][i]) * T * 1e12 - edge) for c in D1_HIGH}, "p")
    text += "\n* D1 outputs through kit inverters, running from the start; D2's, low until D2 starts\n"
    text += f".param d1b_source_high = {{{2 * T * 1e12:.1f}p - d1b_source_low - {2 * edge:.0f}p}}\n"
    # D1's first edges a whole number of its periods before the catch, soon after the start
    launch = (CATCH - 2 * T * int(CATCH / (2 * T) - 0.5)) * 1e12
    text += (f"vd1 d1_s 0 pulse({{vdd}} 0 {launch:.1f}p {edge:.0f}p {edge:.0f}p {{d1_source_low}} "
             f"{2 * T * 1e12:.1f}p)\n")
    text += (f"vd1b d1b_s 0 pulse(0 {{vdd}} {{{launch + T * 1e12 - edge:.1f}p - d1b_early - d1b_source_high}} "
             f"{edge:.0f}p {edge:.0f}p {{d1b_source_high}} {2 * T * 1e12:.1f}p)\n")
    # the phases are low while D2 is held: each source starts with its high part, at its first rise
    for k in range(4):
        text += f".param phase_source_high{k} = {{{period:.1f}p - phase_source_low{k} - {2 * edge:.0f}p}}\n"
    for k in range(4):
        start = (PHASE_START + k * T) * 1e12
        early = " - d1b_early" if k % 2 else ""
        text += (f"vph{k} ph{k}_s 0 pulse({{vdd}} 0 {{{start:.1f}p + phase_source_delay{k}{early}}} {edge:.0f}p "
                 f"{edge:.0f}p {{phase_source_low{k}}} {period:.1f}p)\n")
    for net in ["d1", "d1b", "ph0", "ph1", "ph2", "ph3"]:
        text += f"xi{net} {net}_s 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1\n"
    text += source("rst", "rst", [1, 0], [RELEASE])
    return text


def window_control(switches, prefix):
    """ngspice lines: slack from each new select at the mux to its phase's rise, from each cleared
    select to its phase's rise, and from the clearing flip-flop's x node to its clock edge."""
    lines = ["* window slack: new select at the mux to the rise of its phase; deselect slack: cleared",
             "* select to the rise of its phase; clear setup: the clearing flip-flop's x to its clock",
             "let slack = 10",
             "let desel = 10",
             "let clear = 1000"]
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
                  # the clear's clock edge lies within 0.9 T before the select falls, and the
                  # flip-flop's x node must have risen before it
                  "  let back = tdes - 0.9*tvco",
                  f"  meas tran tck when v({prefix}.ck{(k + 1) % 4})=$&vmid rise=1 td=$&back",
                  "  let back = tck - 1.5*tvco",
                  f"  meas tran tx when v({prefix}.xs{(k + 1) % 4}.x)=$&vmid rise=1 td=$&back",
                  "  let gap = (tck - tx)*1e12",
                  "  if gap < clear",
                  "    let clear = gap",
                  "  end",
                  "  let n = n + 1",
                  "end"]
    lines += ["echo \"window_slack_t = $&slack\"", "echo \"deselect_slack_t = $&desel\"",
              "echo \"clear_setup_ps = $&clear\""]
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


def wire_loads():
    """Wire loads of the prescaler and divider levels on the nets between the blocks."""
    text = "* wiring of the prescaler and divider levels\n"
    for k in range(4):
        text += f"cw_ph{k} ph{k} 0 5f\n"
    return text + "cw_clk clk 0 10f\ncw_d1 d1 0 10f\ncw_d1b d1b 0 10f\n"


def timing_control():
    """ngspice lines: the phases' timing as the blocks see it, to hold against the chain's."""
    lines = ["* stimulus check: each phase's rise after its D1 edge, its high time and its spacing from",
             "* the phase before; the high time of d1 and d1b and the rise of d1b after d1",
             f"let settle = {(PHASE_START + 8 * T) * 1e9:.3f}n"]
    for k in range(4):
        clock = "d1" if k % 2 == 0 else "d1b"
        lines += [f"meas tran ph{k}_rise when v(ph{k})=$&vmid rise=1 td=$&settle",
                  f"meas tran ph{k}_fall when v(ph{k})=$&vmid fall=1 td=$&ph{k}_rise",
                  f"let back = ph{k}_rise - {T:.4e}",
                  f"meas tran ph{k}_clock when v({clock})=$&vmid rise=1 td=$&back",
                  f"let phase_delay{k}_ps = (ph{k}_rise - ph{k}_clock)*1e12",
                  f"let phase_high{k}_t = (ph{k}_fall - ph{k}_rise)/tvco",
                  f"echo \"phase_delay{k}_ps = $&phase_delay{k}_ps\"",
                  f"echo \"phase_high{k}_t = $&phase_high{k}_t\""]
    for k in range(4):
        lines += [f"meas tran ph{k}_next when v(ph{(k + 1) % 4})=$&vmid rise=1 td=$&ph{k}_rise",
                  f"let phase_step{k}_ps = (ph{k}_next - ph{k}_rise)*1e12",
                  f"echo \"phase_step{k}_ps = $&phase_step{k}_ps\""]
    for net in ["d1", "d1b"]:
        lines += [f"meas tran {net}_rise when v({net})=$&vmid rise=1 td=$&settle",
                  f"meas tran {net}_fall when v({net})=$&vmid fall=1 td=$&{net}_rise",
                  f"let {net}_high_t = ({net}_fall - {net}_rise)/tvco",
                  f"echo \"{net}_high_t = $&{net}_high_t\""]
    lines += ["meas tran d1b_after when v(d1b)=$&vmid rise=1 td=$&d1_rise",
              "let d1b_rise_ps = (d1b_after - d1_rise)*1e12",
              "echo \"d1b_rise_ps = $&d1b_rise_ps\""]
    return lines


def header(title, generator_note):
    return (f"{title}\n* written by benches/blocks/divider_decks.py; {generator_note}\n\n"
            ".option method=trap\n"
            "vdd vdd 0 {vdd}\n"
            "* the blocks' own supply, for their current\n"
            "vcore core 0 {vdd}\n\n")


def mux_deck():
    model = Divider()
    rises, switches = model.run_mux(MC_PATTERN)
    mc_times = [rises[0] - T] + [rise + MC_AFTER_RISE for rise in rises[:-1]]
    stop = rises[-1] + 3 * T
    text = header("phase_mux block deck", "edit the script, not this file")
    text += clock_sources()
    text += "* mc for each mux cycle changes half a period after the fall that ends the cycle before, as the counter's does\n"
    text += source("mc", "mc", [0] + MC_PATTERN, mc_times)
    text += "\n* divider core, the counter loading the mux output\n"
    text += source("odd", "odd", [0], [])
    text += "xmux core 0 ph0 ph1 ph2 ph3 mc rst odd clk phase_mux\n"
    text += ("xcnt core 0 clk 0 core core 0 0 core core 0 0 0 0 core d1 d1b mc_count fb cntclk hold_count hold2_count "
             "odd_count pcount\n")
    text += "xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1\n"
    text += "cfb fb 0 10f\nccnt cntclk 0 10f\n"
    text += wire_loads() + "\n"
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
    lines += timing_control()
    lines += [".endc", ".end"]
    return text + "\n".join(lines) + "\n"


def counter_deck():
    # ref is caught on a d1 edge, so the mux starts on ph1
    model = Divider(select=1)
    loads, switches, rises = model.run_counter(RATIOS)
    fb = [d1_edge(k, rise) + 2 * T for rise, k in loads]
    periods = [round((b - a) / T, 4) for a, b in zip(fb, fb[1:])]
    assert periods == [float(r) for r in RATIOS], periods
    changes = [edge + CODE_DELAY for edge in fb[:-1]]
    # the last fb_raw falls 4T after it rises and a D1 edge after the model's fb: 8T leaves room
    stop = fb[-1] + 8 * T
    text = header("pcount block deck", "edit the script, not this file")
    text += clock_sources()
    text += f"* codes from the modulator, changing {CODE_DELAY * 1e9:g} ns after each fb rising edge\n"
    bits = [codes(r) for r in RATIOS]
    for i in range(3):
        text += source(f"p{i}", f"p{i}", [(p >> i) & 1 for p, _ in bits], changes)
    for i in range(2):
        text += source(f"s{i}", f"s{i}", [(s >> i) & 1 for _, s in bits], changes)
    text += f"* first count after release: P - 1 = {PRESET[0]}, S = {PRESET[1]}\n"
    for i in range(3):
        text += source(f"pre_p{i}", f"pre_p{i}", [(PRESET[0] >> i) & 1], [])
    for i in range(2):
        text += source(f"pre_s{i}", f"pre_s{i}", [(PRESET[1] >> i) & 1], [])
    text += "* the reference edge, 100 ps before the catching d1 edge\n"
    text += source("ref", "ref", [0, 1], [CATCH - 0.14e-9])
    text += "\n* divider core\n"
    text += "xmux core 0 ph0 ph1 ph2 ph3 mc hold odd clk phase_mux\n"
    text += "xcnt core 0 clk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst d1 d1b mc fb cntclk hold hold2 odd pcount\n"
    text += "* PFD clock pin and wire on fb, the band search's flip-flop and wire on cntclk, D2's reset pair\n"
    text += "* and wire on hold2, four converters' reset gates on hold\n"
    text += "xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1\n"
    text += "cfb fb 0 10f\nccnt cntclk 0 10f\nchold2 hold2 0 20f\nchold hold 0 8f\n"
    text += wire_loads() + "\n"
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
              "* cntclk over ten periods, in VCO periods",
              "meas tran cnt_first when v(cntclk)=$&vmid rise=2",
              "meas tran cnt_last when v(cntclk)=$&vmid rise=12",
              "let cntclk_period = (cnt_last - cnt_first)/10/tvco",
              "echo \"cntclk_period_t = $&cntclk_period\"",
              f"meas tran core_current avg i(vcore) from={RELEASE * 1e9 + 10:g}n to={stop * 1e9:.3f}n",
              "let core_ma = -core_current*1e3",
              "echo \"core_ma = $&core_ma\"",
              "* first fb edge after the reference edge, in VCO periods",
              "meas tran tref when v(ref)=$&vmid rise=1",
              "let first = (fb_t[0] - tref)/tvco",
              "echo \"first_fb_t = $&first\""]
    lines += window_control(switches, "xmux")
    lines += timing_control()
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
