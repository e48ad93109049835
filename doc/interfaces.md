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
| bias | vdd vss pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob | beta multiplier with start-up; each `ib_*` sources 20 uA |
| coil | vss p n | pi model: L_diff 1.2 nH, series R for Q = 10 at 2.6 GHz, Cox and Rsub to vss at each end |
| vco | vdd vss p n vctrl b0 b1 b2 b3 b4 en ib | complementary cross-coupled pair; frequency rises with vctrl; a band bit at 1 switches its MIM pair in, so frequency falls as the band code rises |
| cml_div2 | vdd vss inp inn ip in qp qn rst en ib | two CML latches; I (ip, in) changes on the clock's rising edge, Q (qp, qn) on its falling edge; `rst` forces I low and Q low; D1 and D2 are two instances with their own size parameters |
| cml2cmos | vdd vss inp inn out en ib | out follows inp − inn |
| phase_mux | vdd vss ph0 ph1 ph2 ph3 mc rst out par | ph(k+1) lags ph(k) by one VCO period; at the fall of the selected phase ph(k) with `mc` high, sel(k−1) (the leading phase) is set, and sel(k) clears at the fall of ph(k+1) without looking at `mc`, so `mc` need only hold around the selected phase's fall; `par` is high while ph1 or ph3 is selected; `rst` selects ph0 |
| pcount | vdd vss clk p0 p1 p2 s0 s1 pre0 pre1 pre2 rst d1 d1b par ph0 mc out lorclk | `p` = P − 1 (5 to 7) and `s` = S (0 to 3) are latched at load; `pre` is the first count after `rst`; `out` is the feedback clock, retimed on the D1 edge whose parity matches the phase selected when it was launched; the counter tracks that parity itself (a flip-flop toggled on every cycle with `mc` high), so its `par` input is wired but not read; `mc` is decoded two cycles ahead and changes at the fall of `clk`, half a cycle before the mux samples it; `lorclk` = ph0 / 2 |
| pfd | vdd vss ref fb up dn upb dnb updn en | kit `dfrtp_1` flip-flops, NAND reset through a 150 to 250 ps delay; `updn` = up or dn |
| cp | vdd vss up dn upb dnb out en i0 i1 i2 i3 i4 force vmid ib | current steering with a replica amplifier; I_cp = 4 uA × (20 + icode), from vdd over a poly reference; bleed of 0.12·I_cp from `out` to vss; `en` low cuts the sources; `force` ties `out` to `vmid` (an output, about 0.85 V) |
| lpf | vss vcp vctrl | C1 120 pF in series with R1 11 kOhm and C2 3 pF at `vcp`; R3 15 kOhm to `vctrl` with C3 1.5 pF |
| outbuf | vdd vss inp inn ph0 gate_en out ib | CML to CMOS from D1; `gate_en` synchronised by TSPC flops clocked by ph0, then a latch gate at the fabric rate; tapered driver into 200 fF |

## Divide ratio

The feedback period is N_inst = 4P − S VCO cycles, with P in {6, 7, 8} and S in {0, 1, 2, 3}, so
P = ceil(N_inst / 4) and S = 4P − N_inst. The modulator gives y from −3 to +4 around N_int (25 or 26), and
N_inst = N_int + y. Each period uses the P and S that the counter latched at its load edge, which the
modulator computed one feedback period earlier.

## Connections in the loop

| net | from | to |
|---|---|---|
| p, n | vco, coil | D1 clock |
| D1 I | D1 | D2 clock; two cml2cmos (true and swapped) giving d1, d1b |
| D1 Q | D1 | outbuf |
| D2 I, Q | D2 | four cml2cmos giving ph0 (I), ph1 (Q), ph2 (I inverted), ph3 (Q inverted) |
| out of phase_mux | phase_mux | pcount clk |
| mc | pcount | phase_mux |
| fb | pcount out | pfd fb, modulator clock |
| vcp | cp out | lpf vcp |
| vctrl | lpf | vco |

## Divider timing in the chain

The phases and D1 clocks that the prescaler's converters give are not ideal, and the mux and counter are timed
against them as they are. In the div bench's tables (schematic; `signoff sim signoff/echlo.toml div --corner C
--out build/signoff/div_C` for C = tt, slow, fast, oscillator near 2.63 GHz, 20 to 60 ns) the phases rise some tens of ps after their D1 edges, ph0 about 20 ps later than the others; they are
high about 2.0 T at tt, 1.85 T at slow and 2.23 T at fast; and at slow the rising edges are spaced 355, 378,
380 and 408 ps from ph0 to ph1 and on round, with d1 high 0.82 T (1.21 T at fast). The block decks
(`benches/blocks/divider_decks.py`) drive the mux and counter with that timing at each corner and print the
stimulus they produced, to be held against the div bench; if the converters or the loads change, the trims in
that script must be taken again from a div bench run.

## Running a block deck

Each block has a short deck in `benches/blocks/NAME.sp`, registered in `signoff/echlo.toml` as the bench
`blk_NAME`. No row uses these benches, so `signoff run` leaves them out; run one at one corner with

    signoff sim signoff/echlo.toml blk_NAME --corner tt --out build/signoff/blk_NAME

Two runs of the same bench at once need separate `--out` folders. gm/ID tables for the core devices are in
`doc/tables/` (made by `make tables`).
