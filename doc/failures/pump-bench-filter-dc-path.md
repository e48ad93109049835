# Pump bench: kit resistor expression overflowed at the fast corner

**Seen.** The fast-corner run printed every figure but also "Error: 6.77548e+229, 2 out of range for ^ in
line b.xlpf.xr3.brbody", which voids the run.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner fast --out build/signoff/cp_fast`

**Cause.** The filter of the lock transient has no DC path, so in the DC sweeps that measure the other pump
instance vcp was set only by the lock pump's currents. During dynamic gmin stepping an iterate put a huge
voltage across R3, and the kit's voltage-coefficient expression for xhigh_po overflowed before ngspice fell
back to true gmin stepping.

**Fix.** A 1 kOhm resistor to a 0.85 V source holds vcp during the DC analyses and is raised to 1 TOhm with
`alter` before the transient. The fast, tt and slow runs are now free of errors.

It came back at the slow corner in the code 31 sweep after the regulated UP cascode was added ("4.69754e+230,
2 out of range for ^ in line b.xlpf.xr3.brbody", `signoff sim signoff/echlo.toml blk_cp --corner slow --out
build/pump/cp_slow`). vctrl is now held through 1 kOhm to the same source as well, and opened with vcp before
the transient; the slow run is free of errors since.
