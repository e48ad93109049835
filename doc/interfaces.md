# Block interfaces

Every analog block is one subcircuit in `analog/NAME.sp`, named as the block, with `vdd vss` as its first
ports (the coil has no supply, so it starts with `vss`). Levels above the leaves (`prescaler`, `divider`,
`pll_core`) live in `analog/top/` and are included by decks; signoff lists only the leaves.

## Conventions

| item | rule |
|---|---|
| supply | vdd 1.8 V (1.71 to 1.89), vss 0; every block runs from one vdd |
| logic levels | CMOS 0 / vdd with real edges; every digital input of a block is driven by a kit cell or another block |
| enables | `en` high = on; `rst` high = held in reset; `pd` high = powered down |
| bias | the `bias` block sources 20 uA out of each `ib_*` pin; the consumer sinks it into a diode-connected NMOS at its `ib` pin and mirrors it |
| CML levels | loads are kit poly resistors to vdd; outputs sit near vdd − 0.25 V with about 0.5 V single-ended swing |
| devices | kit devices only (`sky130_fd_pr__*`), w and l in um, junction areas on every MOS (ad as pd ps from the finger layout: 0.29 um drain length, shared drains where nf is even) |
| wire loads | estimated wiring as capacitors named `cw_<net>` to vss, beside the net they load |
| passives | MIM `sky130_fd_pr__cap_mim_m3_1`, poly `sky130_fd_pr__res_xhigh_po` or `_res_high_po`; the coil is the only ideal network (a pi model) |
| multiplicity | no `m=` on a subcircuit of our own: repeat the instance; on kit MOS devices give the total width with `nf` (the kit's `mult` only scales mismatch, not the device) |
| length | L ≥ 2·Lmin where speed allows; minimum length only in the RF and CML paths |
| kit flip-flops | never above 650 MHz; TSPC or CML there |

## Ports

| block | ports, in order | notes |
|---|---|---|
| bias | vdd vss pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref | beta multiplier with start-up; each `ib_*` sources 20 uA (`ib_lor` feeds lor_osc); `tref` sources the oscillator's tap reference current, which does not follow vdd and whose temperature coefficient is set against the tank's drift |
| coil | vss p n | pi model: L_diff 1.2 nH, series R for Q = 10 at 2.6 GHz, Cox and Rsub to vss at each end |
| vco | vdd vss p n vctrl b0 b1 b2 b3 b4 en ib tref | complementary cross-coupled pair; frequency rises with vctrl; a band bit at 1 switches its MIM pair in, so frequency falls as the band code rises; `tref` sinks the bias block's tap reference current into the varactor tap ladder |
| cml_div2 | vdd vss inp inn ip in qp qn rst en ib | two CML latches; I (ip, in) changes on the clock's rising edge, Q (qp, qn) on its falling edge; `rst` forces I low and Q low; D1 and D2 are two instances with their own size parameters; D1's `rst` is tied low, so D1 runs whenever `en` is high |
| cml2cmos | vdd vss inp inn out rst en ib | out rises on each rising edge of inp and falls on each rising edge of inn, so its high time is the input's half period whatever the levels; `rst` high or `en` low holds out low, and out then waits for the next rising edge of inp |
| cml2cmos_ac | vdd vss inp inn out rst en ib | as cml2cmos, with each input AC-coupled into a self-biased inverter, so the CML swing sits on its switching point at every corner; the input must run (D1's I, never held); `ib` only loads the bias block's output; `en` low parks the coupled nodes apart (gp low, gn high) and draws no current |
| phase_mux | vdd vss ph0 ph1 ph2 ph3 mc rst odd out | ph(k+1) lags ph(k) by one VCO period; at the fall of the selected phase ph(k) with `mc` high, sel(k−1) (the leading phase) is set, and sel(k) clears at the fall of ph(k+1) without looking at `mc`, so `mc` need only hold around the selected phase's fall; `rst` holds the selection on ph1 with `odd` high, on ph0 with it low |
| pcount | vdd vss clk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst d1 d1b mc out cntclk hold hold2 odd | `p` = P − 1 (5 to 7) and `s` = S (0 to 3) are latched at load; `pre_p`, `pre_s` set the first count after release in the same code (below); `out` is the feedback clock, retimed on the D1 edge whose parity matches the phase selected when it was launched, which the counter tracks itself (a flip-flop toggled on every cycle with `mc` high); `mc` is decoded two cycles ahead and changes at the fall of `clk`, half a cycle before the mux samples it; `rst` and `ref` make the release (below), which drives `hold` (mux, phase converters), `hold2` (D2) and `odd` (the mux's first phase); `cntclk` = d1 / 4 = f_vco / 8 runs whenever D1 runs |
| pfd | vdd vss ref fb up dn upb dnb updn en | kit `dfrtp_1` flip-flops, NAND reset through a delay of 204 ps at tt, 258 ps at slow and 167 ps at fast (`blk_pfd` deck, schematic); `updn` = up or dn |
| cp | vdd vss up dn upb dnb out en i0 i1 i2 i3 i4 force vmid ib force_low force_high | current steering with a replica amplifier; I_cp = 3.55 uA × (17 + icode), 60.35 to 170.4 uA at 1.8 V in steps of 5.9% to 2.1% (table below), from vdd over a poly reference; bleed of 0.12·I_cp from `out` to vss; the sources run whatever `en` is, and `en` low steers all of them to the replica and opens `out`, whatever `up` and `dn` are, so the set current is back within 5 ns of `en` rising; `force`, `force_low` and `force_high` (one at a time) tie `out` to `vmid` (an output, 0.472·vdd), to vmid − vdd/9 and to vmid + vdd/9 (0.65 and 1.05 V at 1.8 V), from one ladder that draws about 0.13 mA (tt) only while a force is asserted |
| lpf | vss vcp vctrl | C1 120 pF in series with R1 11 kOhm and C2 3 pF at `vcp`; R3 8 kOhm to `vctrl` with C3 1.5 pF (the varactors add 1.7 to 2.7 pF) |
| outbuf | vdd vss inp inn ph0 gate_en out ib | CML to CMOS from D1; `gate_en` synchronised by TSPC flops clocked by ph0, then a latch gate at the fabric rate; tapered driver into 200 fF |
| lor_osc | vdd vss pd ib out | five-stage current-starved ring on `ib_lor`, the logic's wdclk; 225 MHz at slow, 278 MHz at tt and 334 MHz at fast (`blk_lor_osc` deck, schematic); `pd` high holds `out` low |
| prescaler (level) | vdd vss inp inn d1qp d1qn d1 d1b ph0 out mc hold hold2 odd en ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 | D1, D2, the six converters (four cml2cmos on D2, two cml2cmos_ac on D1) and the mux; `hold` holds the mux and the phase converters, `hold2` holds D2 |
| divider (level) | vdd vss inp inn d1qp d1qn ph0 fb cntclk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst en ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 | prescaler and pcount; `rst` high holds everything behind D1 |
| pll_core (level) | vdd vss ref fb fabric_clk vctrl vcp vmid updn cntclk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 pd en pump_en rst force gate_en force_low force_high wdclk | every analog block: bias, coil, vco, divider, pfd, cp, lpf, outbuf and lor_osc, with the wire loads between them; the logic's ports of the same names connect to it |

## Divide ratio

The feedback period is N_inst = 4P − S VCO cycles, with P in {6, 7, 8} and S in {0, 1, 2, 3}, so
P = ceil(N_inst / 4) and S = 4P − N_inst. The modulator gives y from −3 to +4 around N_int (25 or 26), and
N_inst = N_int + y. Each period uses the P and S that the counter latched at its load edge, which the
modulator computed one feedback period earlier.

## Release and the first count

D1 runs whenever the oscillator does; `rst` high holds D2, the four phase converters, the mux and the counter.
The logic lowers `rst` while `ref` is low, after a hold of at least 2 ns (the wake sequence holds 100 ns).
The release then waits for the next rising edge of `ref`: pcount samples `ref` on the d1 and d1b edges, on
clocks delayed like the fb retiming path, so the first counted edge is the VCO edge nearest the reference edge
wherever the converters' delay lies at the corner. D2 starts four VCO cycles after the catch, and the mux
starts on ph0 or ph1 so that the first counted edge always follows the catch by five cycles.

The first fb edge comes `4(pre_p + 1) − pre_s + 4` VCO cycles after the releasing reference edge, within
half a cycle at tt and at 125 °C; at −40 °C with slow or fast transistors it can come four VCO cycles later,
because ph0 can skip its second pulse after the release, so a restart there can be four VCO cycles off.
`pre_p` and `pre_s` are in the modulator's code (P − 1 and S). The logic sets that count to the
first period's place: for a ratio N with the lock lag of 0.12·N cycles and no residue, `round(1.12·N) − 4`
(N = 26: 29 − 4 = 25, so `pre_p` = 6 and `pre_s` = 3). Because `mc` runs two cycles behind the count,
the first count needs P ≥ S + 2; every count from 17 to 32 cycles can be set.

| signal | from | meaning |
|---|---|---|
| `rst` | logic | high holds everything behind D1; lower it while `ref` is low |
| `ref` | reference | its first rising edge after `rst` falls releases the dividers |
| `pre_p[2:0]`, `pre_s[1:0]` | logic | first count, P − 1 and S; static while `rst` is high |
| `cntclk` | pcount | f_vco / 8 from D1, running through the hold, for the band search |

## Pump current

The pump sources and sinks I_cp = 3.55 uA × (17 + icode) at tt, from 60.35 uA at code 0 to 170.4 uA at
code 31. The current is 4/9 vdd over the poly reference resistor, so it follows vdd and the poly's corner
(the filter's resistors follow the same poly), and each code step is one unit: 5.9% of the current at code 0
down to 2.1% at code 31. The bleed sinks 0.12 I_cp from `out` whenever the pump is enabled. The figures
below are UP / DN at vmid, the steps over UP and DN at 0.3 V, vmid and 1.4 V, and the mismatch over the
five points from 0.3 to 1.4 V, all codes (schematic, `signoff sim signoff/echlo.toml blk_cp --corner C --out
build/pump/blk3_cp_C`).

| corner | code 0 (uA) | code 16 (uA) | code 31 (uA) | code steps | worst up/down mismatch | bleed / I_dn |
|---|---|---|---|---|---|---|
| tt | 60.36 / 60.38 | 117.16 / 117.20 | 170.41 / 170.46 | 2.12 to 5.88% | +0.37% (code 31, 0.3 V) | 0.119 to 0.122 |
| slow | 49.95 / 49.90 | 96.84 / 96.84 | 140.79 / 140.80 | 2.10 to 5.86% | +0.89% (code 31, 0.3 V) | 0.121 to 0.124 |
| fast | 74.69 / 74.71 | 144.97 / 145.02 | 210.88 / 211.01 | 2.13 to 5.92% | +0.18% (code 28, 0.3 V) | 0.118 to 0.122 |

The pump bench's ten mismatch samples at tt give −1.10% to +1.36% at 0.3 and 1.4 V at the codes that the gain
calibration takes there, 1 to 6 (`signoff sim -j 1 signoff/echlo.toml pump --corner tt --out
build/pump/pump2_samples`, schematic).

## Connections in the loop

| net | from | to |
|---|---|---|
| p, n | vco, coil | D1 clock |
| D1 I | D1 | D2 clock; two cml2cmos_ac (true and swapped, never held) giving d1, d1b |
| D1 Q | D1 | outbuf |
| D2 I, Q | D2 | four cml2cmos giving ph0 (I), ph1 (Q), ph2 (I inverted), ph3 (Q inverted), held low with the mux by `hold` |
| hold, hold2, odd | pcount | phase_mux and the phase converters, D2, phase_mux |
| out of phase_mux | phase_mux | pcount clk |
| mc | pcount | phase_mux |
| fb | pcount out | pfd fb, modulator clock |
| vcp | cp out | lpf vcp |
| vctrl | lpf | vco |

## Divider timing in the chain

The phases and D1 clocks that the prescaler's converters give are not ideal, and the mux and counter are timed
against them as they are. The div bench prints them (schematic; `signoff sim signoff/echlo.toml div --corner C
--out build/cold/div_C` for C = tt, slow, fast, each also at -40 C, the CML stage at 2.665 GHz). The retiming
clocks d1 and d1b come through the AC-coupled converters, which put them 40 to 110 ps later against the phases
than the follower converters did, so each phase now rises close to a D1 edge rather than after it: 50 to 64 ps
before the next one at tt, within 1 ps of one at slow, 80 to 91 ps before at fast and 28 to 46 ps before at ss,
1.71 V and -40 C. The phases are high
1.99 to 2.01 T at tt, 1.95 to 1.98 T at slow, 2.00 to 2.02 T at fast and 2.05 to 2.09 T at ss and -40 C.

The block decks (`benches/blocks/divider_decks.py`) drive the mux and counter with the timing of an earlier
div bench run, before the AC-coupled converters (phases 30 to 56 ps after their D1 edge; high 1.98 to 1.99 T
at tt, 1.92 to 1.94 T at slow and 1.99 to 2.00 T at fast, from `build/div/div_C`); their trims have not been
taken again from these runs. The block decks print the stimulus they produce, to be held against the div bench.

## Running a block deck

Each block has a short deck in `benches/blocks/NAME.sp`, registered in `signoff/echlo.toml` as the bench
`blk_NAME`. No row uses these benches, so `signoff run` leaves them out; run one at one corner with

    signoff sim signoff/echlo.toml blk_NAME --corner tt --out build/signoff/blk_NAME

Two runs of the same bench at once need separate `--out` folders. gm/ID tables for the core devices are in
`doc/tables/` (made by `make tables`).
