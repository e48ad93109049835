# cml_div2: tails off, mirror not on its pin

**Seen.** The first netlist drew 0.13 mA for D1 and D2 together and every tail node sat at 1.44 V. Run: scratch
deck of D1 and D2 at tt.

**Cause.** The diode and the tail gates were drawn on an internal node `nb`, never joined to the `ib` pin, so the
reference current had nowhere to go.

**Fix.** The diode and the mirror gates are on `ib` itself.
