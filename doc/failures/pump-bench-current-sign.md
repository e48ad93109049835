# Pump bench: up and bleed currents read with the wrong sign

**Seen.** The first complete run of the pump bench at tt stopped with "pump currents out of order: up
-0.000131609631595467, bleed -1.5726306826168895e-05" before its lock transient.

**Run.** `signoff sim signoff/echlo.toml pump --corner tt --samples 0 --out build/pump/pump_tt`, first
version of `benches/pump/run.py`.

**Cause.** The deck prints −i(vhold), the current the pump draws out of its held output, and the script took
it as the current the pump pushes in. Up, down and bleed all came out negated.

**Fix.** The script now forms up = idle − up state, down = down state − idle and bleed = idle, as the
comment beside it says. The check that stopped the run stays: the lag is refused unless the up and bleed
currents are both positive, and the lag that the deck set from its own figures must match the script's to
1 ps.
