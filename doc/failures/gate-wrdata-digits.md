# Gate bench: record refused as time going backwards

**Seen.** The gate bench failed with `gate.txt: time does not increase` after a complete transient.

**Run.** `signoff sim signoff/echlo.toml gate --corner tt --out build/gate/gate_tt`.

**Cause.** wrdata prints time with about nine significant digits. Right after the release's breakpoint
at 89.32 ns ngspice took steps of a few femtoseconds, so seven rows in a row printed the same time.

**Fix.** The deck sets `numdgt=15` before `wrdata`. The measurement still refuses a record whose time does
not increase.
