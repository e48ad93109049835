# Gate bench: no clock after a short wake hold

**Seen.** With the wake simulated in full (en low, a 10 ns hold, release, gate on 4 ns later), the gate on
after the first wake gave one output pulse before the next edge and the one after the second wake gave none.
ph0 stayed still for 7 ns after the release. A first reading blamed a slow restart of the oscillator in a
noiseless run. A second try started the run parked and woke it at 0.5 ns: the tank reached full swing within
2 ns, yet D1's outputs stayed at vdd and ph0 never toggled.

**Run.** `signoff sim signoff/echlo.toml gate --corner tt --out build/gate/gate_tt` (the bench as it then
was), and the first run of the parked-start version in the same folder.

**Cause.** cml_div2 sinks its reference to ground while en is low. When en rises, the 20 uA from the bias
block has to charge the tail mirror's gate, about 0.6 pF of 45 fingers in D1, to near 0.7 V, which takes
some 20 ns. The sequencer holds the dividers for at least 100 ns after the wake request, so the chain
itself is not at fault. The bench's 10 ns hold was too short.

**Fix.** The bench takes its operating point with en high and D2 held, which is the state at the end of
the hold, and starts the tank from a small imbalance. (D1 now runs through the hold, as the prescaler no
longer resets it, so the buffer sees the fabric clock there with the gate off.) The wake with D2 held is kept
at the end of the run, after the standby entry, to show the output stays low while the oscillator restarts.
The bench checks that the tank reaches 0.3 V of swing before the release and prints the restart time.
