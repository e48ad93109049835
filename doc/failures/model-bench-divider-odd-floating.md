# Model bench: the dividers' edge run started the tank 5 ns late

**Seen.** The first edge run of the prescaler and output buffer, at tt, showed no d1 edge at all and one edge
of the fabric clock in 8 ns. v(p) and v(n) sat at 0.68 V for 4 ns, and D1's Q outputs toggled every 0.29 ns,
faster than the tank, as a CML divider does when nothing clocks it. The log said `singular matrix: check node
odd`.

**Run.** `benches/model/decks.py: divider_body` in a scratch script at tt, `build/model/scratch/div`, 8 ns.

**Cause.** The mux's `odd` input was left on a wire capacitor with nothing driving it. The operating point
needed gmin stepping and dropped the tank's `.ic` start, so the tank rested until noise in the solution started
it.

**Fix.** `odd` is driven low from a kit inverter like the other static inputs. The tank then starts at once:
d1 every 0.77 ns from 1.7 ns and the fabric clock from 3.6 ns at tt.
