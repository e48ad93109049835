# Model bench: a kit resistor's line garbled by ngspice's notes

**Seen.** The model bench at tt stopped with `garbled line: kit_resistor xvco.xholdr 1Note: Starting dynamic
gmin stepping`. The held tank's noise deck had read the oscillator's new 2 MOhm hold resistor at 1.9913 MOhm
at every other kick phase.

**Run.** `signoff sim signoff/echlo.toml model --corner tt --out build/model/tt3`, `tank_noise_coil.log`.

**Cause.** ngspice writes its notes to its error stream and the echoed figures to its output, and the bench's
runner puts both into one log. The operating point before that phase's noise analysis needed gmin stepping,
and its notes landed inside the echoed line, between `1` and `.9913E+06`.

**Fix.** ngspice's notes and warnings reach the log as whole lines at any point of a half-written output line
(seen at tt inside a figure, and at fast after a line's last figure, after a space and inside the word
`kit_resistor`). Before the resistors' lines are read, every note and warning line is taken out of the output
wherever it starts (`run.rejoined`, tested on all four). The resistor's own reading still has to pass the
strict check.
