# Loop bench: the ten transistor cycles' first fb edge 52 ps early against the settled lag

**Seen.** In the sign-off run's loop (a clean clone's `.ci/run`, `build/signoff/echlo/spec/loop/C`) the ten
cycles counted every period right and corrected both steps with the right sign at tt and slow, with the start's
vctrl within 1.3 and 1.6 mV, but the first fb edge lagged its reference by 52 ps (tt) and 73 ps (slow) less than
the settling run's final lag, over the 20 ps bound, so `locked = 0`.

**Run.** That run's `divider_wave.txt` and `short/short_wave.txt` at tt and slow, read side by side: tank
frequency over 3 to 25 ns, tank edges before the first fb edge, fb's first edge and the reference node's edges
against the edges placed in the deck.

**Cause.** Two parts, both in the same direction.
- The reference's node came 31 ps (tt) and about 50 ps (slow) after the time the deck placed it at: the source
  was placed for an assumed 60 ps through its two kit inverters, while on the core's `ref` pin (the PFD and
  the release latch) they took about 91 ps at tt.
- The divider fit ran the oscillator and the divider alone, with fb on a 15 fF stand-in load. In the whole
  core the tank's edges before fb fell within 2 ps of the fit's (the frequency agreed within 0.2 MHz), but fb
  itself came 21 ps (tt) and 21 ps (slow) earlier: fb's latency from the tank is not the same with the real
  loads and neighbours.

**Fix.** The divider run is now the whole analog core with the pump off and vctrl held through the filter at the
lock voltage, the same nodes and loads as the ten cycles. It gives fb's first edge, the latency, the catch and
the reference buffer's delay on the `ref` node, measured at the corner; the ten cycles and the whole loop place
the reference's node edges with that delay. The settled vctrl lies within 0.2 mV of the fitted lock voltage at
every corner, so the held level is the ten cycles' own. The divider run costs more CPU (the whole core for 30 ns
in place of the oscillator and divider).

**Result.** `signoff sim signoff/echlo.toml loop --corner C --out build/me/loop6_C` (schematic and bench models):
the divider run put the reference buffer at 91.0 / 113.6 / 77.6 ps (tt / slow / fast), and the ten cycles
started −2.0 / +2.3 / −3.7 ps from the settled lag, with locked = 1 at all three corners. The divider run took
470 / 451 / 397 s of CPU, against 373 and 366 s for the oscillator and divider alone at tt and slow.
