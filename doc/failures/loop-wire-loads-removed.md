# Loop bench: without the divider's estimated wire loads the ten cycles start one oscillator period off

**Seen.** With the estimated wire loads (`cw_*`) taken out of `cml_div2`, `cml2cmos`, `phase_mux` and the
prescaler's top, the loop bench at slow settled (trend −2.1 ps) and the ten transistor cycles counted every
period right, but they started 385 ps from the settled lag and both corrections had the wrong sign, so
`locked = 0`. With the loads in place the same bench started 2.3 ps from it (`build/me/loop6_slow`).

**Run.** `signoff sim signoff/echlo.toml loop --corner slow --out build/me/loop7_slow`.

**Cause.** 385 ps is one oscillator period at 2.6 GHz. Without the loads the divider's latency fell by 30 ps
(0.459 to 0.429 ns), and in the whole-core divider run the first fb edge came 350 ps later (25.32 to 25.67 ns):
the release caught one tank edge later there than in the ten cycles. The catch itself kept its 195 ps margin.
It was not analysed further.

**Fix.** The schematic that `echlo` simulates keeps its estimated wire loads until the extracted prescaler
replaces them. The prescaler's LVS uses the same netlists with those lines dropped (`make layout` writes
`build/layout/prescaler_lvs.sp`). Moving the extracted prescaler into the loop must first show that the divider
run and the ten cycles catch the same edge.

**Later.** A catch inside the release flip-flop's setup time gives the same one-period offset
(`doc/failures/loop-catch-setup.md`), and the bench now reads the catch from the flip-flops' outputs. The run
without the wire loads has not been repeated with that fix.
