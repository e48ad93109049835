# Divider: the D1 retiming converters stop at ss, 1.71 V and -40 C

**Seen.** The div bench at the slow corner's transistors, supply and passives but at -40 C (`signoff sim
signoff/echlo.toml div --corner slow --at temp=-40`, schematic) gave no fb edge after the release in 121 ns, so
its measurement stopped ("0 fb edges after release") and printed no ratio_errors. At tt, slow and fast the same
bench counted every period right. A scratch deck of D1, D2 and the six converters from the bench's CML stage at
2.665 GHz showed the cause: d1 high 63% of its period, d1b 83% with its low level at 0.54 V, and the latch node z
of C4 peaking at 1.40 V and of C5 at 1.11 V on the 1.71 V supply. The phases still ran, high 55% of their period.

**Cause.** The converters' source followers put sp and sn at 0.52 to 0.95 V there, so the input inverters,
with 0.2 V of overdrive either way, gave xa and xb slow edges that stopped at 1.49 V. The set and reset windows
then opened late and closed before z had crossed, and the keeper held it in between. At D1's rate the
windows' three stages (254 ps at this corner) take most of the 375 ps half period, so a late start loses the
pulse. The phase converters, at half that rate, still switched, with their set edge the faster one.

**Fix.** C4 and C5 are now `cml2cmos_ac`: each input is AC-coupled through 50 fF into an inverter held at its own
threshold by a gated feedback pair, and a second inverter gives rail-to-rail edges to the same set and reset
stages as before. D1 runs whenever `en` is high, so the coupled nodes always see a running input. The set stack
went from 2 to 3 um and the reset stack from 3 to 4 um in both converters, so z is driven through 5 fF of wire.
The phase converters keep the DC-coupled followers, because D2 is held until the release. With `en` low the
AC-coupled converter parks its coupled nodes apart (gp low, gn high), so it draws 0.1 µA at tt, where a disabled
follower converter draws 258 µA through its cross-coupled pair (on the open list). The same deck at
this corner now gives d1 and d1b high 50.4% and 51.0% of their period from rail to rail and the phases 52%
(schematic, 1 to 1.5 fF on the inner nodes); with 10 fF on every inner node of the AC-coupled converter, d1
is high 56% and still switches.

**Trials.** Window stages at L 0.15 were too short at this corner: z rose only to 0.76 V. A foot switch in
series with each gain inverter left it 0.15 V of overdrive, and its output stayed at 0.46 to 1.20 V. Feedback
pairs of L 6 and 12 um let the coupled node's bias wander by 0.7 V over 10 ns and lose pulses; L 2 holds it.
AC coupling on the phase converters failed after the release: the step from D2's held level to its running mean
moved the coupled nodes for about 5 ns, and ph0 missed an edge (rises at 3.36, 5.82 and 7.12 ns for a 1.50 ns
period). The new cell also broke met2 spacing in the drawn prescaler: the script let two stubs of one net from
opposite rows stand 0.35 um apart (0.09 um between edges), and now keeps them 0.40 um apart or aligned.

**Runs.** Before: `signoff sim signoff/echlo.toml div --corner slow --at temp=-40 --out build/cold/div_cold_before`
on the follower converters. After: the same as `build/cold/div_cold` (0 ratio errors of 11), `build/cold/div_C` for
tt, slow and fast, and the loop bench there, `build/cold/loop_cold`; scratch decks of the chain (not kept). The
`blk_cml2cmos_ac` deck (schematic, 1.3 GHz) gives a delay of 357 / 448 / 262 ps and 524 ps at ss, 1.71 V and
-40 C, duty 49.2 / 47.9 / 50.5% and 51.5% there, and 599 / 560 / 668 µA, against 409 µA for the follower
converter at tt (`build/cold/blk_ac_C` for tt, slow, fast and cold, `build/cold/blk_cml2cmos_tt_deck`).
