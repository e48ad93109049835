# Prescaler bench: hold fell twice in the 2.20 GHz run

**Seen.** Run with every cell as schematic, the kit's cells included, the prescaler bench at tt stopped at
its second run (2.20 GHz) with "hold does not fall exactly once from high (2 falls)". Hold fell at 1.9 ns,
rose again at 2.3 ns and fell for the release at 3.9 ns, and out gave one pulse in between.

**Run.** `signoff sim signoff/prescaler.toml prescaler --corner tt --schematic --out
build/h11/prescaler_tt_schematic` (the folder now holds the run after the fix), then a 4 ns scratch copy of
its second run that also wrote the counter's release flip-flops, with an initial condition on D1's outputs
(`build/h11/scratch/ic_tt`).

**Cause.** The bench held rst for 1.5 ns, as the div bench does. The release flip-flops have no static
clear, leave the operating point in the released state and clear on their own D1 clocks. At 2.20 GHz d1
first rises at 0.7 ns, rela cleared at 1.2 ns and rel2 only at 1.9 ns, after rst had fallen, so hold fell
at once and came back when rel2 cleared. This is the case of div-restart-short-hold.md, and
`doc/interfaces.md` asks for at least 2 ns of rst.

**Fix.** The bench holds rst until 3 ns and gives the reference edge at 3.5 ns. mc rises at 6 ns and each
run is 1.5 ns longer.
