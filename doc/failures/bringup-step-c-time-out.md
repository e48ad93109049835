# Loop bring-up: step c stopped by the 30-minute bench limit

**Seen.** Step c (transistor PFD, pump, filter and bias) was stopped by signoff after 30 minutes with the
loop at 1.8 us of a 4 us run, and printed no figure. Step b, the same deck with the ideal PFD, took 26 minutes
of CPU time for 4 us.

**Run.** `signoff sim signoff/echlo.toml bringup_c --corner tt --out build/signoff/bringup_c` with
`chgtol=1e-16` and `tran 10p 4u 0 200p`.

**Cause.** The kit flip-flops, the reset delay line and the drivers of the PFD add about 60 devices that switch
twice a reference period, and with `chgtol=1e-16` each of their edges took tens of time points. Over the first
200 ns step c took 10,600 time points and 4.6 Newton iterations for each.

**Fix.** The decks run 3 us, which still leaves the 50-period lock window after the settling (step b's 4 us
record cut at 3 us gave a spread of 5.4 ps), and use `chgtol=1e-15`, with 43% fewer time points. Step c still
needs about 27 minutes of CPU time (28 minutes of wall time on a loaded machine), so its bench needs `minutes`
above 30 in the configuration.
