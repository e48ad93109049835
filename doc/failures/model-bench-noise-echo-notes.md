# Model bench: a kit resistor's line garbled by ngspice's notes

**Seen.** The model bench at tt stopped with `garbled line: kit_resistor xvco.xholdr 1Note: Starting dynamic
gmin stepping`. The held tank's noise deck had read the oscillator's new 2 MOhm hold resistor at 1.9913 MOhm
at every other kick phase.

**Run.** `signoff sim signoff/echlo.toml model --corner tt --out build/model/tt3`, `tank_noise_coil.log`.

**Cause.** ngspice writes its notes to its error stream and the echoed figures to its output, and the bench's
runner puts both into one log. The operating point before that phase's noise analysis needed gmin stepping,
and its notes landed inside the echoed line, between `1` and `.9913E+06`.

**Fix.** Before the resistors' lines are read, a note or warning that sits inside an echoed line is moved after
it (`run.rejoined`, tested on this line and on two others seen at fast: a note at the end of a line, and one after a space). The resistor's own reading still has to pass the strict check.
