# Loop bring-up: divider model rejected by ngspice

**Seen.** ngspice stopped while reading the first version of `div_behav` with "Missing [, an array
connection was expected" and "incomplete or empty netlist".

**Run.** Scratch deck of `vco_behav` driving `div_behav` at tt, `ngspice -b`.

**Cause.** The tank crossing, the gate and the fb ramp each entered logic through an `adc_bridge` with a
single node on each side. `adc_bridge` takes vector ports only, even for one bit.

**Fix.** Single bridges are written with brackets (`atick [tank] [tick] crossing`).
