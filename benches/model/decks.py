"""ngspice decks of the model bench: the blocks at one corner, each with its real neighbours or loads."""
from __future__ import annotations

import importlib.util
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def _load(name, relative):
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


parts = _load("loop_parts", "benches/loop/parts.py")
edges = _load("model_edges", "benches/model/edges.py")

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INVERTER = "sky130_fd_sc_hd__inv_1"

# oscillator runs: the tank settles within 0.01% in 2.5 ns from its operating point, then 8 cycles are timed
SETTLE = 2.5e-9
CYCLES = 8
FREQUENCY_STEP = 7e-12          # about 55 steps a cycle
KICK_STEP = 7e-12               # about 55 steps a cycle, as the frequency runs
PERIOD_BOUND = 0.46e-9          # longest period of a band in use (2.17 GHz)
# the tank starts 100 mV apart about its running common mode (about 0.53 V, set by the NMOS pair's gate)
TANK_START = ".ic v(p)=0.585 v(n)=0.485"
# D1's outputs drive D2's clock pair, two converters and wiring (I), and the output buffer (Q). A scratch run
# with the whole prescaler in their place moved the frequency by 0.2 MHz at tt, so plain loads serve.
D1_LOADS = {"ip": 20e-15, "in": 20e-15, "qp": 15e-15, "qn": 15e-15}
# the counter's fb_raw and the flip-flop that drives it
RAW_NET = "fbr"
RAW_DRIVER = "xfb"


class Decks:
    """Deck text for one corner: the header, the cells' netlist and the supply."""

    def __init__(self, header, netlist, vdd):
        self.header, self.netlist, self.vdd = str(header), str(netlist), float(vdd)
        self.library = parts.Library(netlist)
        text = Path(netlist).read_text(errors="replace")
        self.cells = self._kit_cells(text)

    def _kit_cells(self, text):
        """The inverter the bench places, from the cells' netlist or else from the kit's library."""
        if re.search(rf"(?im)^\.subckt\s+{INVERTER}\b", text):
            return ""
        found = re.search(rf"(?ms)^\.subckt {INVERTER} .*?^\.ends", KIT_CELLS.read_text())
        if not found:
            raise parts.NetlistError(f"kit cell {INVERTER} not found in {KIT_CELLS}")
        return found.group(0)

    def deck(self, title, body, control, options=".option method=trap"):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if self.cells:
            lines.append(self.cells)
        lines += [f"vdd vdd 0 {self.vdd}", *body, options, ".control", "set num_threads=1", "set wr_singlescale",
                  "set wr_vecnames", *control,
                  ".endc", ".end", ""]
        return "\n".join(lines)

    # ------------------------------------------------------------ digital inputs

    def driven(self, named, supply="vdd"):
        """Static logic inputs from sources through kit inverters: source k_<name> at 0 sets <name> high."""
        lines = []
        for name, value in named.items():
            lines.append(f"vk_{name} k_{name} 0 {0 if value else self.vdd}")
            lines.append(f"xk_{name} k_{name} 0 0 {supply} {supply} {name} {INVERTER}")
        return lines

    @staticmethod
    def set_input(name, value, vdd):
        """ngspice command that sets a driven input (after driven())."""
        return f"alter vk_{name} dc={0 if value else vdd}"

    # ------------------------------------------------------------ oscillator

    def oscillator(self, band, supply="vdd", hold=None, coil=True):
        """Bias, oscillator, coil and D1 with its loads; vctrl held by source vcontrol.

        hold=(vp, vn) replaces the tank's motion with sources vsp and vsn at those voltages (noise decks)."""
        vco_ports = self.library.ports("vco")
        used = ["ib_vco", "ib_d1"] + (["tref"] if "tref" in vco_ports else [])
        lines = ["* bias, oscillator, coil and D1"]
        lines += self.library.bias(used, vdd=supply)
        lines += [self.library.place("xvco", "vco", vdd=supply, vss="0", ib="ib_vco"),
                  self.library.place("xd1", "cml_div2", vdd=supply, vss="0", inp="p", inn="n",
                                     ip="d1ip", **{"in": "d1in"}, qp="d1qp", qn="d1qn", ib="ib_d1")]
        if coil:
            lines.append(self.library.place("xcoil", "coil", vss="0"))
        lines += [f"cload_{name} d1{name} 0 {value:.3e}" for name, value in D1_LOADS.items()]
        bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
        lines += self.driven(bits | {"en": 1, "pd": 0, "rst": 0}, supply)
        # vctrl held at the varactors: through R3 the wells' rectified charge would move it for some 50 ns
        lines += ["vcontrol vctrl 0 dc 0.85 ac 1"]
        if hold is not None:
            lines += [f"vsp p 0 dc {hold[0]:.5f} ac 1", f"vsn n 0 {hold[1]:.5f}",
                      "* differential current of the held tank, half of vsp's less vsn's",
                      "hdiff nd 0 poly(2) vsp vsn 0 0.5 -0.5"]
        return lines

    def frequency_runs(self, points):
        """Control lines timing the tank at each (band, vctrl, supply) point, printed as
        'point band vctrl supply period_of_CYCLES'. Bands are set through their inverters."""
        lines = []
        for band, vctrl, supply in points:
            lines += [self.set_input(f"b{k}", (band >> k) & 1, supply) for k in range(5)]
            lines += [f"alter vdd dc={supply}", f"alter vcontrol dc={vctrl:.5f}",
                      f"alter vk_pd dc={supply}", f"alter vk_rst dc={supply}", "alter vk_en dc=0",
                      f"tran 0.1p {SETTLE + (CYCLES + 1.5) * PERIOD_BOUND:.4e} 0 {FREQUENCY_STEP:.2e}",
                      "let vd = v(p) - v(n)",
                      f"meas tran period trig vd val=0 rise=1 td={SETTLE:.3e} targ vd val=0 rise={CYCLES + 1} "
                      f"td={SETTLE:.3e}",
                      f"echo point {band} {vctrl:.5f} {supply:.5f} $&period",
                      "destroy all"]
        return lines

    def oscillator_deck(self, points, title="oscillator frequency", loads=()):
        """Frequency at each (band, vctrl, supply) point; then, at the nominal supply and the first point's
        band, the oscillator's load on vctrl at rest at each voltage in `loads` ('varactor vctrl farads')."""
        band = points[0][0]
        body = self.oscillator(band) + [TANK_START]
        control = self.frequency_runs(points)
        if loads:
            control += [self.set_input(f"b{k}", (band >> k) & 1, self.vdd) for k in range(5)]
            control += [f"alter vdd dc={self.vdd}", *self.varactor_runs(loads)]
        return self.deck(title, body, control)

    @staticmethod
    def varactor_runs(controls):
        """The oscillator at rest, vctrl's source carrying AC: C = Im(I)/ω at each control voltage."""
        lines = []
        for vctrl in controls:
            lines += [f"alter vcontrol dc={vctrl:.5f}", "ac lin 1 1meg 1meg",
                      "let load = abs(imag(i(vcontrol)))/(2*pi*1e6)", f"echo varactor {vctrl:.5f} $&load",
                      "destroy all"]
        return lines

    def kick_deck(self, band, vctrl, kicks, stop, table):
        """One transient with charge kicks from n into p at the given (time, charge) list, written to table."""
        body = self.oscillator(band)
        points = ["0 0"]
        for time, charge in kicks:
            width = 20e-12
            peak = 2 * charge / width
            points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
        body += [f"ikick n p pwl({' '.join(points)})",
                 TANK_START]
        control = [f"alter vcontrol dc={vctrl:.5f}", f"tran 0.1p {stop:.4e} 0 {KICK_STEP:.2e}",
                   f"wrdata {table} v(p) v(n)"]
        return self.deck("oscillator impulse sensitivity", body, control)

    def tank_noise_deck(self, band, vctrl, holds, frequencies, coil):
        """Short-circuit differential noise current of the held tank at each bias point (vp, vn), written to
        noise_<coil|bare>_<k>.txt (A/sqrt(Hz)); frequencies = (low, high, points a decade), or one frequency
        with 0 points."""
        body = self.oscillator(band, hold=holds[0], coil=coil)
        low, high, count = frequencies
        sweep = f"dec {count} {low:.5e} {high:.5e}" if count else f"lin 1 {low:.5e} {low:.5e}"
        control = [f"alter vcontrol dc={vctrl:.5f}"]
        for index, (vp, vn) in enumerate(holds):
            control += [f"alter vsp dc={vp:.5f}", f"alter vsn dc={vn:.5f}",
                        f"noise v(nd) vsp {sweep}",
                        "setplot noise1", f"wrdata noise_{'coil' if coil else 'bare'}_{index}.txt onoise_spectrum",
                        "destroy all"]
        return self.deck("held tank noise", body, control, options=".option method=trap")

    # ------------------------------------------------------------ pump

    def pump(self, out="out"):
        """Bias into the pump; en, force and code bits from kit inverters, and each of up and dn from a source
        through two inverters, so upb and dnb are their complements and one source sets each pair."""
        lines = ["* bias and pump"]
        lines += self.library.bias(["ib_cp"])
        lines.append(self.library.place("xcp", "cp", vss="0", out=out, ib="ib_cp"))
        lines += self.driven({"en": 1, "force": 0, "force_low": 0, "force_high": 0, "pd": 0} | {f"i{k}": 0 for k in range(5)})
        for name in ("up", "dn"):
            lines += [f"vk_{name} k_{name} 0 0", f"xk_{name}b k_{name} 0 0 vdd vdd {name}b {INVERTER}",
                      f"xk_{name} {name}b 0 0 vdd vdd {name} {INVERTER}"]
        return lines

    def pump_deck(self, codes, vmid, centre, ends, noise=None):
        """DC currents into a held output, UP off then on, at vmid for each code (pump_<code>_up.txt); for the
        centre code also at the control range's ends (pump_<code>_ends.txt) and with DN on at vmid (printed as
        'pump_dn current'). The bleed runs throughout. Prints vmid, the force's own level, first.

        noise=(vctrl, (low, high, points a decade)) adds the centre code's noise current into the held output
        at vctrl with the bleed alone, with UP and with UP and DN (pump_noise_<state>.txt, A/sqrt(Hz)).

        Each operating point costs about a second here (the pump's bias needs gmin stepping after every
        change), so only these points are taken."""
        body = self.pump(out="out") + ["vhold hold 0 dc 0.85 ac 1", "vsense hold out 0", "hsense nout 0 vsense 1"]
        control = ["op", "let vm = v(vmid)", "echo vmid $&vm", "destroy all"]
        for code in codes:
            control += [self.set_input(f"i{k}", (code >> k) & 1, self.vdd) for k in range(5)]
            control += [f"alter vhold dc={vmid:.5f}", f"dc vk_up 0 {self.vdd} {self.vdd}",
                        f"wrdata pump_{code}_up.txt i(vhold)", "destroy all"]
            if code != centre:
                continue
            control += [f"dc vhold {ends[0]} {ends[1]} {ends[1] - ends[0]:.4f} vk_up 0 {self.vdd} {self.vdd}",
                        f"wrdata pump_{code}_ends.txt i(vhold)", "destroy all",
                        f"alter vhold dc={vmid:.5f}", f"alter vk_dn dc={self.vdd}", "op",
                        "let dn_on = i(vhold)", "echo pump_dn $&dn_on", "alter vk_dn dc=0", "destroy all"]
            if noise is None:
                continue
            vctrl, (low, high, count) = noise
            control.append(f"alter vhold dc={vctrl:.5f}")
            for state, (up, dn) in {"idle": (0, 0), "up": (1, 0), "both": (1, 1)}.items():
                control += [f"alter vk_up dc={up * self.vdd}", f"alter vk_dn dc={dn * self.vdd}",
                            f"noise v(nout) vhold dec {count} {low:.5e} {high:.5e}", "setplot noise1",
                            f"wrdata pump_noise_{state}.txt onoise_spectrum", "destroy all"]
            control += ["alter vk_up dc=0", "alter vk_dn dc=0"]
        return self.deck("pump currents and noise", body, control)

    # ------------------------------------------------------------ detector and filter

    def detector_body(self, lag=1.2e-9):
        """PFD with fb lagging the reference through kit inverters, loaded by the pump's steering switches."""
        edge = 5e-9
        vdd = self.vdd
        return ["* reference and feedback through kit inverters",
                f"vrefsrc refsrc 0 pulse({vdd} 0 {edge:.3e} 50p 50p 4.95n 10n)",
                f"xref refsrc 0 0 vdd vdd ref {INVERTER}",
                f"vfbsrc fbsrc 0 pulse({vdd} 0 {edge + lag:.4e} 50p 50p 4.95n 10n)",
                f"xfb fbsrc 0 0 vdd vdd fb {INVERTER}",
                self.library.place("xpfd", "pfd", vss="0"),
                *self.driven({"en": 1}),
                "* the pump's steering switches as the load",
                "vmidl midl 0 0.85",
                "xmlu1 midl up pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6",
                "xmlu2 midl upb pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6",
                "xmld1 midl dn nd 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6",
                "xmld2 midl dnb nd 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6",
                "rpu pu midl 1k", "rnd nd midl 1k", f"xlock updn 0 0 vdd vdd updnb {INVERTER}"]

    def detector_deck(self, lag=1.2e-9, periods=2):
        """PFD with fb lagging the reference, loaded by the pump's switches: UP and DN widths, last period."""
        edge = 5e-9
        start = edge + (periods - 1) * 10e-9 - 2e-9
        half = self.vdd / 2
        # A 20 ps step stopped with "timestep too small" at the run's end and read the widths 40 ps short;
        # 10 ps agrees with 5 ps within 1 ps.
        control = [f"tran 2p {edge + periods * 10e-9 - 2e-9:.4e} 0 10p",
                   f"meas tran up_width trig v(up) val={half} td={start:.4e} rise=1 targ v(up) val={half} "
                   f"td={start:.4e} fall=1",
                   f"meas tran dn_width trig v(dn) val={half} td={start:.4e} rise=1 targ v(dn) val={half} "
                   f"td={start:.4e} fall=1",
                   "echo detector $&up_width $&dn_width"]
        return self.deck("detector pulse widths", self.detector_body(lag), control)

    # ------------------------------------------------------------ edges of the other blocks

    def divider_body(self, band, vctrl):
        """Bias, oscillator and coil at one band and vctrl; the prescaler from the tank, the output buffer from
        D1's Q outputs into the fabric load, the gate enabled and the dividers running. The counter's clock and
        retiming inputs carry their wire and the counter's first inverters."""
        used = ["ib_vco", "ib_d1", "ib_d2", "ib_ob"] + [f"ib_c{k}" for k in range(6)] + ["tref"]
        lines = ["* bias, oscillator, coil, prescaler and output buffer"]
        lines += self.library.bias(used)
        lines += [self.library.place("xvco", "vco", vss="0", ib="ib_vco"),
                  self.library.place("xcoil", "coil", vss="0"),
                  "xpre vdd 0 p n d1qp d1qn d1 d1b ph0 clk mc hold hold2 odd en ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 "
                  "ib_c3 ib_c4 ib_c5 prescaler",
                  self.library.place("xout", "outbuf", vss="0", inp="d1qp", inn="d1qn", ph0="ph0",
                                     gate_en="gate_en", out="fabric", ib="ib_ob"),
                  "cload_fabric fabric 0 200f",
                  "* the divider level's wire on d1, d1b and clk, and the counter's inverters on them",
                  "cw_d1 d1 0 12f", "cw_d1b d1b 0 12f", "cw_clk clk 0 12f"]
        bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
        lines += self.driven(bits | {"en": 1, "pd": 0, "mc": 0, "hold": 0, "hold2": 0, "odd": 0, "gate_en": 1})
        lines += [f"vcontrol vctrl 0 dc {vctrl:.5f}", TANK_START]
        return lines

    def counter_body(self, period):
        """The program counter's retiming: D1's two clocks from sources through kit inverters at f_vco/2 and the
        count held. fb_raw is driven high from a kit inverter in place of its own flip-flop's output stage
        (RAW_DRIVER, left out of the flattened counter), so the first D1 edge raises fb through the path that
        times it in the loop."""
        vdd = self.vdd
        lines = ["* D1 and its complement through kit inverters, one VCO period apart",
                 f"vd1 d1_s 0 pulse({vdd} 0 {0.6e-9:.4e} 30p 30p {period - 30e-12:.4e} {2 * period:.4e})",
                 f"vd1b d1b_s 0 pulse({vdd} 0 {0.6e-9 + period:.4e} 30p 30p {period - 30e-12:.4e} "
                 f"{2 * period:.4e})",
                 f"xid1 d1_s 0 0 vdd vdd d1 {INVERTER}", f"xid1b d1b_s 0 0 vdd vdd d1b {INVERTER}",
                 self.library.place("xcnt", "pcount", vss="0", out="fb"),
                 "* the PFD's clock pin and wire on fb, the converters' and D2's reset gates on hold and hold2",
                 "xpfdclk fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1",
                 "cw_fb fb 0 10f", "cw_d1 d1 0 10f", "cw_d1b d1b 0 10f", "chold hold 0 8f", "chold2 hold2 0 20f",
                 "ccnt cntclk 0 10f", "codd odd 0 5f", "cmc mc 0 5f"]
        codes = {f"p{k}": 0 for k in range(3)} | {"s0": 0, "s1": 0} | {f"pre_p{k}": 0 for k in range(3)}
        lines += self.driven(codes | {"pre_s0": 0, "pre_s1": 0, "clk": 0, "ref": 0, "rst": 0,
                                      f"xcnt{edges.SEPARATOR}{RAW_NET}": 1})
        return lines

    def edge_deck(self, title, body, replace, flat, saved, stop, step, table, options=".option method=trap"):
        """A transient with the instances in `replace` flattened (flat.lines), every saved node written to
        table_<k>.txt, forty to a file."""
        body = [line for line in body if line.split()[0].lower() not in replace] + flat.lines
        control = [f"tran 1p {stop:.4e} 0 {step:.3e}"]
        saved = sorted(saved)
        for k in range(0, len(saved), 40):
            control.append(f"wrdata {table}_{k // 40}.txt " + " ".join(f"v({net})" for net in saved[k:k + 40]))
        return self.deck(title, body + [".save " + " ".join(f"v({net})" for net in saved)], control, options)

    def edge_noise_deck(self, title, body, replace, flat, held, points, values, sweep, name):
        """The same circuit with every switching node held; each path node's noise current and capacitance at
        its crossing (edges.control_lines)."""
        body = [line for line in body if line.split()[0].lower() not in replace] + flat.lines
        body = [line for line in body if not line.lower().startswith(".ic")]
        body += edges.hold_lines(held)
        control = []
        for index, point in enumerate(points):
            body += edges.sense_lines(index, held, point)
            control += edges.control_lines(index, held, values[index], point, sweep, name)
        return self.deck(title, body, control)

    def filter_deck(self, ac, noise):
        """The loop filter alone: Z at vcp and the transfer to vctrl (AC, 1 A into vcp), and the noise at
        vctrl with the pump's port open. A 1 TOhm path to 0.85 V gives vcp its DC level."""
        body = ["vmid mid 0 0.85", "rmid mid vcp 1t", "iin 0 vcp dc 0 ac 1",
                self.library.place("xlpf", "lpf", vss="0")]
        low, high, count = ac
        nlow, nhigh, ncount = noise
        control = [f"ac dec {count} {low:.4e} {high:.4e}", "wrdata filter_ac.txt v(vcp) v(vctrl)", "destroy all",
                   f"noise v(vctrl) iin dec {ncount} {nlow:.4e} {nhigh:.4e}", "setplot noise1",
                   "wrdata filter_noise.txt onoise_spectrum"]
        return self.deck("loop filter", body, control)
